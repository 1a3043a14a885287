# int1_sc's layout: not drawn yet (an empty cell, so that layout/int1.py runs).


def draw(d):
    return d.cell("int1_sc")
