* model_comp: the comparator's offset and hysteresis for the loop model (benches/model.py)
* Body only: benches/model.py puts the run's header and $SIGNOFF_NETLIST (comp) above it, and writes the
* staircase in place of '* staircase'.
* Clocked as in the loop: phase 1 the clock's high half (p1 falls at k + 0.462 us, the decision), p2 from
* k + 0.5 to k + 0.962 us, 2 ns edges; hold high to 2.98 us, so the first decision is at 4.462 us. Supply ramped
* from 0 in 0.1 us (the run is uic). Inputs as integrator 2's outputs: through 1 kohm with 200 fF on each node,
* common mode vcm, differential vd. The staircase rises from -6 to +6 mV in 0.5 mV steps and falls back: each
* level is set 0.75 us into the cycle before its decision (as x2 moves in phase 2), decision j at
* (5 + j) + 0.462 us; q (40 fF: DAC gates, the dout shifter, wire) is read 0.45 us after it.
Vsup avdd_s 0 pwl(0 0 0.1u {vdd})
Rsup avdd_s avdd 1
Cvdd avdd 0 2p
Vp1 p1_r 0 pulse({vdd} 0 462n 2n 2n 536n 1u)
Vp2 p2_r 0 pulse(0 {vdd} 500n 2n 2n 460n 1u)
Bp1 p1 0 v = v(p1_r)*v(avdd)/{vdd}
Bp2 p2 0 v = v(p2_r)*v(avdd)/{vdd}
Vhold hold_r 0 pwl(0 1 2.98u 1 2.982u 0)
Bhold hold 0 v = v(hold_r)*v(avdd)
* staircase
Bip ip_s 0 v = 0.5*v(avdd) + 0.5*v(vd)
Bin in_s 0 v = 0.5*v(avdd) - 0.5*v(vd)
Rip ip_s inp 1k
Rin in_s inn 1k
Cip inp 0 200f
Cin inn 0 200f
Xc avdd 0 inp inn p1 p2 hold q qb comp
Cq q 0 40f
Cqb qb 0 40f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
stop after 60000
tran 10n TSTOP uic
let vq = v(q)
wrdata comp.dat vq v(vd)
.endc
.end
