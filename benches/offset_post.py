#!/usr/bin/env python3
"""offset's figures from offset.dat (benches/offset.sp): the input-referred offset from the DC estimate.

offset_mv      u_est VDD/2, with u_est = mean(v(k..k+N-1)) + (x1(k+N) - x1(k))/(a1 N) over N = 16 cycles from
               the 4th free cycle, v from the comparator (read at the end of phase 2) and x1 from integrator 1's
               outputs (end of phase 1)
density_off_mv the same from the bit density alone (no residue term), to show what the residue adds
r5_shift_mv    how far the estimate moves when N grows by one cycle (a pairing slip would move it by FS/N)
r5_ideal_err   the same pairing of v and x1 run on the exact difference equations (must be < 1e-6)
"""
import numpy as np

import bitstream as bs

N = 16
SKIP = 4


def main():
    d = bs.run_dir()
    p = bs.deck_params(d)
    vdd, t0, trel = p["vdd"], p["tclk0"], p["trel"]
    run = bs.Run(bs.load(f"{d}/offset.dat"), vdd, t0, core="xcore.")
    cyc = np.arange(run.ncyc)
    first_free = int(round((trel - t0) / bs.T))
    hold = run.logic("v(hold)", run.end_phase1(cyc), vdd)
    if hold[first_free] != 0 or hold[first_free - 1] != 1:
        bs.fail(f"hold did not fall in cycle {first_free}")
    k = first_free + SKIP
    if k + N + 2 > run.ncyc:     # x1 up to cycle k + N + 1, for the estimate over N + 1 cycles (R5)
        bs.fail(f"the run holds {run.ncyc - k} cycles from the window's start, fewer than {N + 2}")
    v = 2.0 * run.logic("v(v)", run.end_phase2(cyc), vdd) - 1.0
    x1 = run.state("x1", cyc)
    est = bs.dc_estimate(v[k:k + N], x1[k], x1[k + N], N)
    est2 = bs.dc_estimate(v[k:k + N + 1], x1[k], x1[k + N + 1], N + 1)
    bs.print_figure("offset_mv", est * vdd / 2 * 1e3)
    bs.print_figure("density_off_mv", float(np.mean(v[k:k + N])) * vdd / 2 * 1e3)
    bs.print_figure("r5_shift_mv", abs(est2 - est) * vdd / 2 * 1e3)
    v_i, x1_i, _ = bs.ideal_loop(0.0123, N + 40)
    bs.print_figure("r5_ideal_err", abs(bs.dc_estimate(v_i[20:20 + N], x1_i[20], x1_i[20 + N], N) - 0.0123))


if __name__ == "__main__":
    main()
