#!/usr/bin/env python3
"""loop_dc's figures from loop.dat (written by benches/loop_dc.sp in its run folder).

err_pct        |mean bit density of dout over the 400 cycles after data-valid - vin/VDD| in % of full scale
dc_est_err_pct the DC estimate (bit density plus integrator 1's residue) against vin/VDD, % FS
coef_err_pct   largest relative error of a1, b1, c1, a2 fitted by least squares to the difference equations
cm_err_mv      largest |output common mode - vcm| of either OTA at the end of each phase, from cycle 20 of the
               analog clock on
sum_cm_lo_mv, sum_cm_hi_mv   range of integrator 1's summing-node common mode about vcm over the 400 cycles (R2)
r5_ideal_err   the estimate's own pairing of dout and x1 run on the exact difference equations (must be < 1e-6)
r5_shift_pct   how far the estimate moves when N grows by one cycle (a slip would move it by 1/N of full scale)
"""
import numpy as np

import bitstream as bs

N = 400


def main():
    d = bs.run_dir()
    p = bs.deck_params(d)
    vdd, vin_frac, t0 = p["vdd"], p["vin_frac"], p["tclk0"]
    run = bs.Run(bs.load(f"{d}/loop.dat"), vdd, t0)
    cyc = np.arange(run.ncyc)

    valid = run.logic("v(valid)", run.end_phase1(cyc), p["dvdd"])
    if not valid.any():
        bs.fail("valid never rose")
    m0 = int(np.argmax(valid))                 # first cycle whose dout is valid
    if m0 + N + 1 > run.ncyc:
        bs.fail(f"the run holds {run.ncyc - m0} cycles after data-valid, fewer than {N + 1}")
    dout = run.logic("v(dout)", run.end_phase1(cyc), p["dvdd"])
    bits = dout[m0:m0 + N]
    density = bits.mean()
    err_pct = abs(density - vin_frac) * 100

    # v(n) as the comparator gave it, and the registered stream's pairing (R5): dout(n + 1) == v(n).
    vcore = run.logic("v(xdut.v)", run.end_phase2(cyc), vdd)
    slips = int(np.sum(dout[m0:m0 + N] != vcore[m0 - 1:m0 + N - 1]))

    x1 = run.state("x1", cyc)
    x2 = run.state("x2", cyc)
    vin = run.at("v(vin)", run.end_phase1(cyc))
    vcm = run.at("v(vcm)", run.end_phase1(cyc))
    avdd = run.at("v(avdd)", run.end_phase1(cyc))
    u = (vin - vcm) / (avdd / 2)

    k = m0 - 1                                 # bits(m0..) are v(m0 - 1 ..)
    vpm = bs.bits_from_dout(bits)
    est = bs.dc_estimate(vpm, x1[k], x1[k + N], N)
    est_frac = (est + 1) / 2
    est2 = bs.dc_estimate(bs.bits_from_dout(dout[m0:m0 + N + 1]), x1[k], x1[k + N + 1], N + 1)
    r5_shift_pct = abs(est2 - est) / 2 * 100
    r5_ideal = bs.r5_ideal_check(2 * vin_frac - 1, N)

    # Coefficients: least squares over the valid window, with v from the comparator.
    n = np.arange(m0, m0 + N)
    vv = 2.0 * vcore[n] - 1.0
    A = np.column_stack([u[n], -vv])
    (b1, a1), *_ = np.linalg.lstsq(A, x1[n + 1] - x1[n], rcond=None)
    A = np.column_stack([x1[n], -vv])
    (c1, a2), *_ = np.linalg.lstsq(A, x2[n + 1] - x2[n], rcond=None)
    errs = [abs(a1 / bs.A1 - 1), abs(b1 / bs.B1 - 1), abs(c1 / bs.C1 - 1), abs(a2 / bs.A2 - 1)]
    coef_err_pct = max(errs) * 100

    # Output common mode of each OTA at the end of each phase, from cycle 20 of the analog clock on.
    pdv = run.logic("v(xdut.pd)", run.end_phase1(cyc), vdd)
    c_start = int(np.argmax(pdv == 0)) + 20
    cm = []
    for name in ("x1", "x2"):
        for times in (run.end_phase1(cyc[c_start:m0 + N]), run.end_phase2(cyc[c_start:m0 + N])):
            oc = (run.at(f"v(xdut.xcore.{name}p)", times) + run.at(f"v(xdut.xcore.{name}n)", times)) / 2
            cm.append(np.abs(oc - run.at("v(vcm)", times)))
    cm_err_mv = max(float(np.max(c)) for c in cm) * 1e3

    # Integrator 1's summing-node common mode over the whole window, every time point (R2).
    w = (run.t >= run.end_phase1(m0)) & (run.t <= run.end_phase1(m0 + N))
    scm = (run.c["v(xdut.xcore.xi1.sump)"][w] + run.c["v(xdut.xcore.xi1.sumn)"][w]) / 2 - run.c["v(vcm)"][w]

    bs.print_figure("density", density)
    bs.print_figure("err_pct", err_pct)
    bs.print_figure("dc_est", est_frac)
    bs.print_figure("dc_est_err_pct", abs(est_frac - vin_frac) * 100)
    bs.print_figure("coef_err_pct", coef_err_pct)
    bs.print_figure("a1_fit", a1)
    bs.print_figure("b1_fit", b1)
    bs.print_figure("c1_fit", c1)
    bs.print_figure("a2_fit", a2)
    bs.print_figure("cm_err_mv", cm_err_mv)
    bs.print_figure("sum_cm_lo_mv", float(scm.min()) * 1e3)
    bs.print_figure("sum_cm_hi_mv", float(scm.max()) * 1e3)
    bs.print_figure("x1_peak", float(np.max(np.abs(x1[m0:m0 + N]))))
    bs.print_figure("x2_peak", float(np.max(np.abs(x2[m0:m0 + N]))))
    bs.print_figure("r5_slips", slips)
    bs.print_figure("r5_ideal_err", r5_ideal)
    bs.print_figure("r5_shift_pct", r5_shift_pct)
    bs.print_figure("valid_cycle", m0)


if __name__ == "__main__":
    main()
