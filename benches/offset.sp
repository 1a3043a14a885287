* offset: input-referred offset of the whole BISMOD on transistors under mismatch, no trim (row offset:
* 20 fixed-seed samples at the typical corner, mean +/- 3 sigma within +/-15 mV). vin = vcm, both from the same
* AVDD/2 through equal 1 kohm impedances. After the wake, the DC estimate over 64 cycles (bit density plus the
* first integrator's residue, R5) gives the input that the modulator reads; benches/offset_post.py prints
* offset_mv = u_est VDD/2 and the estimate's R5 self-checks.
.param vin_frac=0.5
.param tclk0=1u
.param tstop=88u
.include benches/fixture.inc
Vrst rst_s 0 pwl(0 0 0.3u 0 0.302u {dvdd})
Ven en_s 0 pwl(0 0 2.7u 0 2.702u {dvdd})
Vvin vin_s 0 {vdd/2}

.save v(avdd) v(vcm) v(vin) v(dout) v(valid) v(xdut.v) v(xdut.pd)
+ v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)
.tran 2n {tstop} 0 10n
.control
run
set wr_vecnames
set wr_singlescale
wrdata offset.dat v(avdd) v(vcm) v(vin) v(dout) v(valid) v(xdut.v) v(xdut.pd) v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)
.endc
.end
