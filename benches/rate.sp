* rate: what a microsecond of the whole-loop transient costs (the architecture, "Simulation budget"; R12).
* loop_dc's circuit, fixture, supplies, sequence to its first data-valid and time-step control (reltol 1e-4 for the
* power-up, 1e-3 from 6 us, xtrtol 12 from 21 us, after data-valid, as loop_dc after its second), then 20 us of
* conversion.
* The deck marks the wall clock at ta = 22 us and at tb = 42 us (ngspice's shell) and writes the time points;
* benches/rate_post.py prints s_per_us (wall seconds a simulated microsecond over ta to tb, one thread),
* pts_cycle (accepted time points a clock cycle) and pts_rise_win, pts_fall_win (points in the 60 ns after each
* clock edge, a cycle), and pts_settled (the rest). Run by `make rate` at tt and ss_cold.
.param vin_frac=0.25
.param tclk0=1u
.param ten1=2.7u
.param ta=22u
.param tb=42u
.param tstop=42u
.include benches/fixture_cosim.inc
Vrst rst_s 0 pwl(0 0 0.8u 0 0.802u {dvdd})
Ven en_s 0 pwl(0 0 {ten1} 0 {ten1+2n} {dvdd})
Vvin vin_s 0 pwl(0 0 {tdv} 0 {tdv+tramp} {vin_frac*vdd})
.save v(valid) v(xdut.xcore.x1p)
.tran 20n {tstop} uic
.control
stop when time > 6u
run
option reltol=1e-3
delete all
stop when time > 21u
resume
set xtrtol=12
delete all
stop when time > 22u
resume
shell sh $ROOT/benches/wallmark.sh wall_a.txt
delete all
resume
shell sh $ROOT/benches/wallmark.sh wall_b.txt
set wr_vecnames
set wr_singlescale
wrdata rate.dat v(valid)
.endc
.end
