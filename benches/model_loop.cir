* model_loop: the analog core on transistors at one DC input, for model_match (benches/model.py)
* Body only: benches/model.py puts the run's header and $SIGNOFF_NETLIST above it, benches/core_fixture.inc in
* place of '* fixture' (the core, its level shifters, supplies, vcm and vin through 1 kohm, as offset uses it),
* and the input vin_loop (a fraction of VDD). The supplies ramp up (dvdd by 50 ns, avdd by 0.8 us); the
* integrators are held for the first 2 cycles (the precharged CMFB settles), then freed at trel = 3 us; the
* run ends 48 cycles later. benches/model.py reads v at the end of phase 2 and x1 at the end of phase 1 of each
* cycle, as offset_post does.
* Time step: reltol 1e-4 (the configuration's) through the power-up and the bias start, 1e-3 from 2.5 us (before
* hold's release), as offset does (design notes, "Step control of the long runs").
.param tclk0=1u
.param trel=3u
.param tstop=51u
* fixture
Vhold hold_s 0 pwl(0 0 50n {dvdd} {trel} {dvdd} {trel+2n} 0)
Vvin vin_s 0 pwl(0 0 {tdv} 0 {tdv+tramp} {vin_loop*vdd})
.save v(avdd) v(vcm) v(vin) v(v) v(hold) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n)
.tran 20n {tstop} uic
.control
set num_threads=1
stop when time > 2.5u
run
option reltol=1e-3
delete all
resume
set wr_vecnames
set wr_singlescale
wrdata loop.dat v(avdd) v(vcm) v(vin) v(v) v(hold) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n)
.endc
.end
