* loop_dc: the whole BISMOD on transistors at a DC input vin = vin_frac * VDD, with both of its wakes (rows
* dc_error_typ, dc_error, diffeq_error, cm_error, power, wake_time, wake_dc_error; R1, R2, R5, R7, R14).
* The analog core, the level shifters and the wake-up control's always-on part are transistors; the wake-up
* control's synchronous logic is d_cosim of its RTL (benches/fixture_cosim.inc: the architecture, "How benches
* see it"; all-transistor logic is the short wake_cells bench's).
* Sequence (clock rising edges at tclk0 + n us; cycle n starts there):
*   0 to 0.8 us   power-up from every node at 0 V: dvdd by 50 ns, then avdd, vcm and vin (fixture); rst_n at 0.8 us
*   ten1 2.7 us   en rises (clock's low half): the first wake, from power-on; data-valid 18 edges later
*   toff 30.3 us  en falls in phase 1, ten cycles after data-valid, with the clock still running at the pin:
*                 sleep entered mid-conversion (bias off, integrators held, the logic's rail switched off)
*   ten2 40.7 us  en rises again: the wake from that real sleep; data-valid 18 edges later
*   then 400 cycles after that data-valid, and two more for the post script's R5 check (N + 1 cycles).
* benches/loop_post.py reads loop.dat and prints err_pct (the 400 cycles), wake_err_pct (the first 300),
* wake_us (the worse of the two wakes, en rising to valid rising), coef_err_pct, cm_err_mv, the common-mode and
* bias errors at hold release and at data-valid (R7), the summing-node common-mode range (R2), the DC estimate
* with its R5 self-checks; this deck prints power_uw over the 400 cycles.
* Time step (the architecture, "Simulation budget"; design notes): the power-up (supply ramps, reference start,
* first pd release) at reltol 1e-4, then reltol 1e-3 from 6 us, kept because the loop agrees with it at every
* corner (design notes: "reltol switch against 1e-4 at every corner"); the edges' truncation-error tolerance at
* ngspice's 7 throughout. xtrtol 12 after the second data-valid agreed on the schematic, but on the extracted
* first integrator it stopped the run at tt, vin 0.25 at 460.51 us (design notes, "The first integrator drawn");
* xtrtol 20 stopped two of eight schematic runs at the end of OTA1's slew (design notes, "R19 and R17").
.param vin_frac=0.25
.param tclk0=1u
.param ten1=2.7u
.param toff=30.3u
.param ten2=40.7u
.param tstop=462u
.include benches/fixture_cosim.inc
Vrst rst_s 0 pwl(0 0 0.8u 0 0.802u {dvdd})
Ven en_s 0 pwl(0 0 {ten1} 0 {ten1+2n} {dvdd} {toff} {dvdd} {toff+2n} 0 {ten2} 0 {ten2+2n} {dvdd})
Vvin vin_s 0 pwl(0 0 {tdv} 0 {tdv+tramp} {vin_frac*vdd})

.save v(avdd) v(vcm) v(vin) v(en) v(dout) v(valid) v(xdut.v) v(xdut.hold) v(xdut.pd)
+ v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)
+ v(xdut.xcore.xi1.sump) v(xdut.xcore.xi1.sumn) v(xdut.xcore.ib1) v(xdut.xcore.ib2)
+ i(vavdd) i(vdvdd)
.tran 20n {tstop} uic
.csparam vddp={vdd}
.csparam dvddp={dvdd}
.csparam t_valid2={ten2+19u}
.control
stop when time > 6u
run
option reltol=1e-3
delete all
resume
* power while converting: the 400 cycles after the second data-valid
let t_from = t_valid2
let t_to = t_valid2 + 400e-6
meas tran iavdd avg i(vavdd) from=$&t_from to=$&t_to
meas tran idvdd avg i(vdvdd) from=$&t_from to=$&t_to
let power_uw = -(vddp*iavdd + dvddp*idvdd)*1e6
print power_uw
set wr_vecnames
set wr_singlescale
wrdata loop.dat v(avdd) v(vcm) v(vin) v(en) v(dout) v(valid) v(xdut.v) v(xdut.hold) v(xdut.pd) v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n) v(xdut.xcore.xi1.sump) v(xdut.xcore.xi1.sumn) v(xdut.xcore.ib1) v(xdut.xcore.ib2)
rusage time
.endc
.end
