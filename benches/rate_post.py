#!/usr/bin/env python3
"""rate's figures (benches/rate.sp): the cost of the whole-loop transient over ta to tb, one thread.

s_per_us     wall seconds a simulated microsecond (the deck's two wall-clock marks)
pts_cycle    accepted time points a 1 us clock cycle
pts_rise_win, pts_fall_win   of those, the points in the 60 ns after the rising and after the falling edge
pts_settled  the rest of the cycle
valid_ok     1 when data-valid had risen before ta (the window is a conversion, not the wake)
"""
import os

import numpy as np

import bitstream as bs

WIN = 60e-9


def main():
    d = bs.run_dir()
    p = bs.deck_params(d)
    ta, tb, t0 = p["ta"], p["tb"], p["tclk0"]
    try:
        wa = float(open(os.path.join(d, "wall_a.txt")).read())
        wb = float(open(os.path.join(d, "wall_b.txt")).read())
    except (OSError, ValueError):
        bs.fail("the wall-clock marks are missing: the transient did not reach its window")
    c = bs.load(os.path.join(d, "rate.dat"))
    t = c["time"]
    if t[-1] < tb * 0.999:
        bs.fail(f"the transient ended at {t[-1] * 1e6:.3f} us, before {tb * 1e6:.1f} us")
    w = (t > ta) & (t <= tb)
    ncyc = (tb - ta) / 1e-6
    ph = (t[w] - t0) % 1e-6
    rise = np.sum(ph < WIN) / ncyc
    fall = np.sum((ph >= 0.5e-6) & (ph < 0.5e-6 + WIN)) / ncyc
    total = np.sum(w) / ncyc
    valid_ok = int(np.interp(ta, t, c["v(valid)"]) > p["dvdd"] / 2)
    bs.print_figure("s_per_us", (wb - wa) / ((tb - ta) * 1e6))
    bs.print_figure("pts_cycle", total)
    bs.print_figure("pts_rise_win", rise)
    bs.print_figure("pts_fall_win", fall)
    bs.print_figure("pts_settled", total - rise - fall)
    bs.print_figure("valid_ok", valid_ok)


if __name__ == "__main__":
    main()
