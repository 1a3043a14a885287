#!/usr/bin/env python3
"""loop_dc's figures from loop.dat (written by benches/loop_dc.sp in its run folder).

The run: power-up, a first wake (en at ten1), a short conversion, sleep entered mid-conversion with the clock
running (en low at toff), a second wake from that sleep (en at ten2), then 400 cycles after its data-valid.

err_pct        |mean bit density of dout over the 400 cycles after the second data-valid - vin/VDD|, % FS
wake_err_pct   the same over the first 300 of those cycles (the wake row)
wake_us        the worse of the two wakes, en rising to valid rising (wake1_us, wake2_us each)
dc_est_err_pct the DC estimate (bit density plus integrator 1's residue) over the 400 cycles against vin/VDD
coef_err_pct   largest relative error of a1, b1, c1, a2 fitted by least squares to the difference equations
cm_err_mv      largest |output common mode - vcm| of either OTA at the end of each phase, from the 20th cycle
               after the second pd release to the end (the first wake's 20 cycles from its release too)
cm1_rel_mv, cm2_rel_mv, bias_rel_mv       R7: each OTA's output common-mode error and the bias nodes' error
cm1_valid_mv, cm2_valid_mv, bias_valid_mv  at hold release and at data-valid, the worse of the two wakes
sum_cm_lo_mv, sum_cm_hi_mv   range of integrator 1's summing-node common mode about vcm over the 400 cycles (R2)
sum_cm_end_lo_mv, sum_cm_end_hi_mv   the same at the end of each phase 1 and phase 2 (settled)
r5_ideal_err   the estimate's own pairing of dout and x1 run on the exact difference equations (must be < 1e-6)
r5_shift_pct   how far the estimate moves when N grows by one cycle (a slip would move it by 1/N of full scale)
r5_slips       cycles whose dout(n + 1) differs from the comparator's v(n)
first_bits_err R18: over both wakes, the first two decisions after hold's release that differ from the designed
               ones: v = 0 (bit -1, forced) in the first free cycle, whose phase 2 moves x2 from its reset state
               to +a2, then v = 1, decided as that cycle's following phase 1 falls
"""
import numpy as np

import bitstream as bs

N = 400
N_WAKE = 300


def main():
    d = bs.run_dir()
    p = bs.deck_params(d)
    vdd, vin_frac, t0 = p["vdd"], p["vin_frac"], p["tclk0"]
    ten1, toff, ten2 = p["ten1"], p["toff"], p["ten2"]
    run = bs.Run(bs.load(f"{d}/loop.dat"), vdd, t0)
    t, c = run.t, run.c
    cyc = np.arange(run.ncyc)
    e1 = run.end_phase1(cyc)
    half_d = p["dvdd"] / 2

    def rise_after(name, t_from, level):
        up = (t > t_from) & (c[name] > level)
        if not up.any():
            bs.fail(f"{name} never rose after {t_from * 1e6:.2f} us")
        return t[np.argmax(up)]

    # The two wakes: en rising (at the pin) to valid rising.
    wakes = []
    for ten, tend in ((ten1, toff), (ten2, t[-1])):
        t_en = rise_after("v(en)", ten - 1e-9, half_d)
        t_val = rise_after("v(valid)", t_en, half_d)
        if t_val > tend:
            bs.fail(f"valid did not rise between en at {ten * 1e6:.2f} us and {tend * 1e6:.2f} us")
        wakes.append((t_en, t_val))
    # valid must be low all through the sleep
    sleep = (t > toff + 50e-9) & (t < ten2)
    valid_in_sleep = int(np.any(c["v(valid)"][sleep] > half_d))

    valid = run.logic("v(valid)", e1, p["dvdd"])
    m0 = int(np.argmax(valid.astype(bool) & (e1 > ten2)))   # first valid cycle after the second wake
    if m0 + N + 1 > run.ncyc:
        bs.fail(f"the run holds {run.ncyc - m0} cycles after data-valid, fewer than {N + 1}")
    dout = run.logic("v(dout)", e1, p["dvdd"])
    bits = dout[m0:m0 + N]
    density = bits.mean()
    err_pct = abs(density - vin_frac) * 100
    wake_err_pct = abs(dout[m0:m0 + N_WAKE].mean() - vin_frac) * 100

    # v(n) as the comparator gave it, and the registered stream's pairing (R5): dout(n + 1) == v(n).
    vcore = run.logic("v(xdut.v)", run.end_phase2(cyc), vdd)
    slips = int(np.sum(dout[m0:m0 + N] != vcore[m0 - 1:m0 + N - 1]))

    x1 = run.state("x1", cyc)
    x2 = run.state("x2", cyc)
    vin = run.at("v(vin)", e1)
    vcm = run.at("v(vcm)", e1)
    avdd = run.at("v(avdd)", e1)
    u = (vin - vcm) / (avdd / 2)

    k = m0 - 1                                 # bits(m0..) are v(m0 - 1 ..)
    est = bs.dc_estimate(bs.bits_from_dout(bits), x1[k], x1[k + N], N)
    est_frac = (est + 1) / 2
    est2 = bs.dc_estimate(bs.bits_from_dout(dout[m0:m0 + N + 1]), x1[k], x1[k + N + 1], N + 1)
    r5_shift_pct = abs(est2 - est) / 2 * 100
    r5_ideal = bs.r5_ideal_check(2 * vin_frac - 1, N)

    # Coefficients: least squares over the 400 cycles, with v from the comparator.
    n = np.arange(m0, m0 + N)
    vv = 2.0 * vcore[n] - 1.0
    A = np.column_stack([u[n], -vv])
    (b1, a1), *_ = np.linalg.lstsq(A, x1[n + 1] - x1[n], rcond=None)
    A = np.column_stack([x1[n], -vv])
    (c1, a2), *_ = np.linalg.lstsq(A, x2[n + 1] - x2[n], rcond=None)
    errs = [abs(a1 / bs.A1 - 1), abs(b1 / bs.B1 - 1), abs(c1 / bs.C1 - 1), abs(a2 / bs.A2 - 1)]
    coef_err_pct = max(errs) * 100

    # Output common mode of each OTA at the end of each phase, from 20 cycles after each pd release while awake.
    pdv = run.logic("v(xdut.pd)", e1, vdd)
    ranges = []
    for ten, tend in ((ten1, toff), (ten2, t[-1])):
        rel = int(np.argmax((pdv == 0) & (e1 > ten)))
        last = int(np.searchsorted(e1, tend)) - 1
        ranges.append(np.arange(rel + 20, min(last, m0 + N)))
    cm = []
    for name in ("x1", "x2"):
        for cc in ranges:
            for times in (run.end_phase1(cc), run.end_phase2(cc)):
                oc = (run.at(f"v(xdut.xcore.{name}p)", times) + run.at(f"v(xdut.xcore.{name}n)", times)) / 2
                cm.append(np.abs(oc - run.at("v(vcm)", times)))
    cm_err_mv = max(float(np.max(x)) for x in cm if len(x)) * 1e3

    # R7: common-mode and bias errors at hold release and at data-valid, each wake.
    hold = run.logic("v(xdut.hold)", e1, vdd)

    def cm_err(prefix, m):
        tt = run.end_phase1(m)
        oc = (run.at(f"v(xdut.xcore.{prefix}p)", tt) + run.at(f"v(xdut.xcore.{prefix}n)", tt)) / 2
        return abs(oc - run.at("v(vcm)", tt)) * 1e3

    def bias_err(m):
        tt = run.end_phase1(m)
        return max(abs(run.at(f"v(xdut.xcore.{b})", tt) - c[f"v(xdut.xcore.{b})"][-1]) * 1e3 for b in ("ib1", "ib2"))

    first_bits_err = 0
    for t_en, _ in wakes:
        rel = int(np.argmax((hold == 0) & (e1 > t_en)))
        first_bits_err += int(vcore[rel] != 0) + int(vcore[rel + 1] != 1)

    r7 = {k: 0.0 for k in ("cm1_rel_mv", "cm2_rel_mv", "bias_rel_mv", "cm1_valid_mv", "cm2_valid_mv", "bias_valid_mv")}
    for t_en, t_val in wakes:
        rel = int(np.argmax((hold == 0) & (e1 > t_en)))       # first free cycle after this wake
        mv = int(np.argmax(valid.astype(bool) & (e1 > t_en)))  # first valid cycle after this wake
        for key, val in (("cm1_rel_mv", cm_err("x1", rel)), ("cm2_rel_mv", cm_err("x2", rel)),
                         ("bias_rel_mv", bias_err(rel)), ("cm1_valid_mv", cm_err("x1", mv)),
                         ("cm2_valid_mv", cm_err("x2", mv)), ("bias_valid_mv", bias_err(mv))):
            r7[key] = max(r7[key], val)

    # Integrator 1's summing-node common mode over the 400 cycles, every time point (R2).
    w = (t >= run.end_phase1(m0)) & (t <= run.end_phase1(m0 + N))
    scm = (c["v(xdut.xcore.xi1.sump)"][w] + c["v(xdut.xcore.xi1.sumn)"][w]) / 2 - c["v(vcm)"][w]
    # The same at the end of each phase (the settled charge transfer, where OTA1's gain sets the integrators' error).
    ends = np.concatenate([run.end_phase1(np.arange(m0, m0 + N)), run.end_phase2(np.arange(m0, m0 + N))])
    scm_end = (run.at("v(xdut.xcore.xi1.sump)", ends) + run.at("v(xdut.xcore.xi1.sumn)", ends)) / 2 - run.at("v(vcm)", ends)

    wake_us = [(tv - te) * 1e6 for te, tv in wakes]
    bs.print_figure("wake_us", max(wake_us))
    bs.print_figure("wake1_us", wake_us[0])
    bs.print_figure("wake2_us", wake_us[1])
    bs.print_figure("valid_in_sleep", valid_in_sleep)
    bs.print_figure("density", density)
    bs.print_figure("err_pct", err_pct)
    bs.print_figure("wake_err_pct", wake_err_pct)
    bs.print_figure("dc_est", est_frac)
    bs.print_figure("dc_est_err_pct", abs(est_frac - vin_frac) * 100)
    bs.print_figure("coef_err_pct", coef_err_pct)
    bs.print_figure("a1_fit", a1)
    bs.print_figure("b1_fit", b1)
    bs.print_figure("c1_fit", c1)
    bs.print_figure("a2_fit", a2)
    bs.print_figure("cm_err_mv", cm_err_mv)
    for key, val in r7.items():
        bs.print_figure(key, val)
    bs.print_figure("sum_cm_lo_mv", float(scm.min()) * 1e3)
    bs.print_figure("sum_cm_hi_mv", float(scm.max()) * 1e3)
    bs.print_figure("sum_cm_end_lo_mv", float(scm_end.min()) * 1e3)
    bs.print_figure("sum_cm_end_hi_mv", float(scm_end.max()) * 1e3)
    bs.print_figure("x1_peak", float(np.max(np.abs(x1[m0:m0 + N]))))
    bs.print_figure("x2_peak", float(np.max(np.abs(x2[m0:m0 + N]))))
    bs.print_figure("first_bits_err", first_bits_err)
    bs.print_figure("r5_slips", slips)
    bs.print_figure("r5_ideal_err", r5_ideal)
    bs.print_figure("r5_shift_pct", r5_shift_pct)
    bs.print_figure("valid_cycle", m0)


if __name__ == "__main__":
    main()
