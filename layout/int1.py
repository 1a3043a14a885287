# BISMOD's first integrator drawn: the leaves ota1 (OTA1 with its switched-capacitor CMFB, layout/ota1.py) and
# int1_sc (switches and the common-centroid C1:C2 array, layout/int1_sc.py), each its own cell with its ports
# labelled on metal, written to build/gds/ota1.gds and build/gds/int1_sc.gds, and placed side by side as int1
# joins them (build/gds/int1.gds, for the picture: OTA1 stays a cell of its own, R16).
# Run by `make layout`: klayout -zz -r layout/int1.py (KLAYOUT_PATH set to the kit's klayout folder).
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import pya                     # noqa: E402
from draw import Drawer        # noqa: E402
import ota1 as ota1_layout     # noqa: E402
import int1_sc as sc_layout    # noqa: E402

OUT = os.path.join(HERE, "..", "build", "gds")


def write(d, cell, path):
    opt = pya.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    d.ly.write(path, opt)


def main():
    os.makedirs(OUT, exist_ok=True)
    d = Drawer()
    a = ota1_layout.draw(d)
    b = sc_layout.draw(d)
    write(d, a, os.path.join(OUT, "ota1.gds"))
    write(d, b, os.path.join(OUT, "int1_sc.gds"))
    # int1 as the level above joins them: OTA1 left of the switch and capacitor network, ports facing, centres level
    top = d.cell("int1")
    gap = 5.0
    d.place(top, a, 0, 0)
    d.place(top, b, a.dbbox().right + gap - b.dbbox().left, a.dbbox().center().y - b.dbbox().center().y)
    write(d, top, os.path.join(OUT, "int1.gds"))


main()
