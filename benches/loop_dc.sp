* loop_dc: the whole BISMOD on transistors (logic as kit standard cells), woken from reset at a DC input
* vin = vin_frac * VDD, then 400 cycles after data-valid. Rows dc_error_typ, dc_error, diffeq_error, cm_error,
* power. benches/loop_post.py reads loop.dat and prints err_pct, coef_err_pct, cm_err_mv, the summing-node
* common-mode range and the DC estimate with its R5 self-checks; this deck prints power_uw.
* Timing: clock rising edges at tclk0 + n us (cycle n starts there); dvdd ramps up by 50 ns and avdd by 0.8 us
* (fixture), rst_n released at 0.8 us; en at 2.7 us,
* in the clock's low half. Data-valid comes 18 edges later; the run ends 402 cycles after that.
.param vin_frac=0.25
.param tclk0=1u
.param tstop=423u
.include benches/fixture.inc
Vrst rst_s 0 pwl(0 0 0.8u 0 0.802u {dvdd})
Ven en_s 0 pwl(0 0 2.7u 0 2.702u {dvdd})
Vvin vin_s 0 pwl(0 0 {tdv} 0 {tdv+tramp} {vin_frac*vdd})

.save v(avdd) v(vcm) v(vin) v(dout) v(valid) v(xdut.v) v(xdut.hold) v(xdut.pd)
+ v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)
+ v(xdut.xcore.xi1.sump) v(xdut.xcore.xi1.sumn) v(xdut.xcore.xi2.sump) v(xdut.xcore.xi2.sumn)
+ i(vavdd) i(vdvdd)
.tran 20n {tstop} uic
.csparam vddp={vdd}
.csparam dvddp={dvdd}
.control
run
* power while converting: the 400 cycles after data-valid (valid rises near 20 us)
meas tran iavdd avg i(vavdd) from=22u to=422u
meas tran idvdd avg i(vdvdd) from=22u to=422u
let power_uw = -(vddp*iavdd + dvddp*idvdd)*1e6
print power_uw
set wr_vecnames
set wr_singlescale
wrdata loop.dat v(avdd) v(vcm) v(vin) v(dout) v(valid) v(xdut.v) v(xdut.hold) v(xdut.pd) v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n) v(xdut.xcore.xi1.sump) v(xdut.xcore.xi1.sumn) v(xdut.xcore.xi2.sump) v(xdut.xcore.xi2.sumn)
.endc
.end
