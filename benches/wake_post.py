#!/usr/bin/env python3
"""wake's figures from wake.dat (benches/wake.sp).

wake_us        from en rising (the wake's start: power-down release at the pin) to valid rising
err_pct        |mean bit density of dout over the 300 cycles after data-valid - vin/VDD|, % of full scale
cm1_rel_mv, cm2_rel_mv   |output common mode - vcm| of OTA1 and OTA2 at hold release (end of its phase 1)
cm1_valid_mv, cm2_valid_mv   the same at data-valid
bias_rel_mv, bias_valid_mv   largest |bias node - its value at the end of the run| of ib1 and ib2 (the OTAs'
               diode-connected bias devices), at hold release and at data-valid
"""
import numpy as np

import bitstream as bs

N = 300


def main():
    d = bs.run_dir()
    p = bs.deck_params(d)
    vdd, vin_frac, t0, twake = p["vdd"], p["vin_frac"], p["tclk0"], p["twake"]
    run = bs.Run(bs.load(f"{d}/wake.dat"), vdd, t0)
    cyc = np.arange(run.ncyc)
    t, c = run.t, run.c
    half = p["dvdd"] / 2
    after = t > twake
    up = after & (c["v(valid)"] > half)
    if not up.any():
        bs.fail("valid never rose after the wake")
    t_valid = t[np.argmax(up)]
    en_up = after & (c["v(en)"] > half)
    t_en = t[np.argmax(en_up)]
    wake_us = (t_valid - t_en) * 1e6

    valid = run.logic("v(valid)", run.end_phase1(cyc), p["dvdd"])
    m0 = int(np.argmax(valid & (run.end_phase1(cyc) > twake)))
    if m0 + N + 1 > run.ncyc:
        bs.fail(f"the run holds {run.ncyc - m0} cycles after data-valid, fewer than {N + 1}")
    dout = run.logic("v(dout)", run.end_phase1(cyc), p["dvdd"])
    err_pct = abs(dout[m0:m0 + N].mean() - vin_frac) * 100

    hold = run.logic("v(xdut.hold)", run.end_phase1(cyc), vdd)
    rel = int(np.argmax((hold == 0) & (run.end_phase1(cyc) > twake)))   # first cycle free after the wake

    def cm_err(prefix, n):
        tt = run.end_phase1(n)
        oc = (run.at(f"v(xdut.xcore.{prefix}p)", tt) + run.at(f"v(xdut.xcore.{prefix}n)", tt)) / 2
        return abs(oc - run.at("v(vcm)", tt)) * 1e3

    def bias_err(n):
        tt = run.end_phase1(n)
        return max(abs(run.at(f"v(xdut.xcore.{b})", tt) - c[f"v(xdut.xcore.{b})"][-1]) * 1e3 for b in ("ib1", "ib2"))

    bs.print_figure("wake_us", wake_us)
    bs.print_figure("err_pct", err_pct)
    bs.print_figure("cm1_rel_mv", cm_err("x1", rel))
    bs.print_figure("cm2_rel_mv", cm_err("x2", rel))
    bs.print_figure("cm1_valid_mv", cm_err("x1", m0))
    bs.print_figure("cm2_valid_mv", cm_err("x2", m0))
    bs.print_figure("bias_rel_mv", bias_err(rel))
    bs.print_figure("bias_valid_mv", bias_err(m0))


if __name__ == "__main__":
    main()
