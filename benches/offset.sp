* offset: input-referred offset of the BISMOD core on transistors under mismatch, no trim (row offset: 20
* fixed-seed samples, mean +/- 3 sigma within +/-15 mV). vin = vcm, both from the same AVDD/2 source through
* equal 1 kohm impedances. The supplies ramp up (dvdd by 50 ns, avdd by 0.8 us) and the bias runs from then on; the
* integrators are held for the first 2 cycles (the precharged CMFB settles), then freed; after 4 free cycles,
* the DC estimate over 16 cycles (bit density plus the first integrator's residue, R5) gives the input that
* the modulator reads. benches/offset_post.py prints offset_mv = u_est VDD/2 and the estimate's R5
* self-checks. The wake-up control is left out (benches/core_fixture.inc says why).
* Time step: reltol 1e-4 (the configuration's) over the power-up, hold's release and the first free cycles, then
* 1e-3 from 6.75 us (mid phase 2, 250 ns from the clock edges), before the estimate's cycles. A switch at 2.5 us
* stopped three of twenty samples at 3.518 us, just after hold's release (design notes, "The first integrator drawn").
.param tclk0=1u
.param trel=3u
.param tstop=26u
.include benches/core_fixture.inc
Vhold hold_s 0 pwl(0 0 50n {dvdd} {trel} {dvdd} {trel+2n} 0)
Vvin vin_s 0 pwl(0 0 {tdv} 0 {tdv+tramp} {vdd/2})

.save v(avdd) v(vcm) v(vin) v(v) v(hold) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n)
.tran 20n {tstop} uic
.control
stop when time > 6.75u
run
option reltol=1e-3
delete all
resume
set wr_vecnames
set wr_singlescale
wrdata offset.dat v(avdd) v(vcm) v(vin) v(v) v(hold) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n)
.endc
.end
