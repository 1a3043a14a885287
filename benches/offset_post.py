#!/usr/bin/env python3
"""offset's figures from offset.dat (benches/offset.sp): the input-referred offset from the DC estimate.

offset_mv      u_est VDD/2, with u_est = mean(v) + (x1(k+N) - x1(k))/(a1 N) over the N = 64 cycles after data-valid,
               v taken from dout (dout in cycle n + 1 is v(n)) and x1 from integrator 1's outputs
density_off_mv the same from the bit density alone (no residue term), to show what the residue adds
r5_slips       cycles in the window where dout(n + 1) differs from the comparator's v(n)
r5_ideal_err   the same pairing of dout and x1 run on the exact difference equations (must be < 1e-6)
"""
import numpy as np

import bitstream as bs

N = 64


def main():
    d = bs.run_dir()
    p = bs.deck_params(d)
    vdd, t0 = p["vdd"], p["tclk0"]
    run = bs.Run(bs.load(f"{d}/offset.dat"), vdd, t0)
    cyc = np.arange(run.ncyc)
    valid = run.logic("v(valid)", run.end_phase1(cyc), p["dvdd"])
    if not valid.any():
        bs.fail("valid never rose")
    m0 = int(np.argmax(valid))
    if m0 + N + 1 > run.ncyc:
        bs.fail(f"the run holds {run.ncyc - m0} cycles after data-valid, fewer than {N + 1}")
    dout = run.logic("v(dout)", run.end_phase1(cyc), p["dvdd"])
    vcore = run.logic("v(xdut.v)", run.end_phase2(cyc), vdd)
    x1 = run.state("x1", cyc)
    k = m0 - 1
    vpm = bs.bits_from_dout(dout[m0:m0 + N])
    est = bs.dc_estimate(vpm, x1[k], x1[k + N], N)
    bs.print_figure("offset_mv", est * vdd / 2 * 1e3)
    bs.print_figure("density_off_mv", float(np.mean(vpm)) * vdd / 2 * 1e3)
    bs.print_figure("r5_slips", int(np.sum(dout[m0:m0 + N] != vcore[k:k + N])))
    bs.print_figure("r5_ideal_err", bs.r5_ideal_check(0.0, N))


if __name__ == "__main__":
    main()
