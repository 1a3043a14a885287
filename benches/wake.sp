* wake: wake-up on transistors (rows wake_time, wake_dc_error; R7). The macro converts from 2.7 us, is put to
* sleep from that running conversion at 22.7 us (en low, clock still running at the pin), sleeps 30 us with the
* bias off, and is woken at t_wake = 52.7 us (en high, in the clock's low half): the reference starts in the run.
* benches/wake_post.py prints wake_us (en rising to data-valid), err_pct over the 300 cycles after data-valid,
* and the output common-mode error of each OTA and the bias nodes' error at hold release and at data-valid.
.param vin_frac=0.75
.param tclk0=1u
.param twake=52.7u
.param tstop=376u
.include benches/fixture.inc
Vrst rst_s 0 pwl(0 0 0.8u 0 0.802u {dvdd})
Ven en_s 0 pwl(0 0 2.7u 0 2.702u {dvdd} 22.7u {dvdd} 22.702u 0 {twake} 0 {twake+2n} {dvdd})
Vvin vin_s 0 pwl(0 0 {tdv} 0 {tdv+tramp} {vin_frac*vdd})

.save v(avdd) v(vcm) v(vin) v(en) v(dout) v(valid) v(xdut.v) v(xdut.hold) v(xdut.pd)
+ v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)
+ v(xdut.xcore.ib1) v(xdut.xcore.ib2)
.tran 20n {tstop} uic
.control
run
set wr_vecnames
set wr_singlescale
wrdata wake.dat v(avdd) v(vcm) v(vin) v(en) v(dout) v(valid) v(xdut.v) v(xdut.hold) v(xdut.pd) v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n) v(xdut.xcore.ib1) v(xdut.xcore.ib2)
.endc
.end
