* pd: power-down current (row pd_current, 85 C fast corner: at most 200 nA from both supplies; stretch 50 nA) and
* the converting power with the logic on transistors (row power_cells, typical: R22).
* The whole macro with the wake-up control's logic at transistor level (benches/fixture.inc) on its switched rail
* (R6, R11). Sleep is entered from a running conversion: en rises at 2.7 us, data-valid comes 18 edges later
* (20.0 us), and en falls at 25.7 us (in the clock's low half, phase 2), with the clock still running at the pin.
* power_uw: both supplies' mean power over the four whole cycles 21 to 25 us, converting after data-valid, the
* logic's own switching and leakage included (loop_dc's power row runs the logic as d_cosim, which draws none).
* The logic's rail vsw then collapses (the always-on clamp); the currents of avdd and dvdd are averaged apart over
* the last 10 clock cycles of the run, 34 to 44 us, from the transient (an operating point would leave latches
* metastable), once vsw has settled: vsw_off_us is when it last fell through 10 mV, and vsw_mv its mean over
* the window. valid_sleep is the highest valid in sleep (0 V expected).
.param vin_frac=0.75
.param tclk0=1u
.param tstop=44u
.include benches/fixture.inc
Vrst rst_s 0 pwl(0 0 0.8u 0 0.802u {dvdd})
Ven en_s 0 pwl(0 0 2.7u 0 2.702u {dvdd} 25.7u {dvdd} 25.702u 0)
Vvin vin_s 0 pwl(0 0 {tdv} 0 {tdv+tramp} {vin_frac*vdd})
.save v(valid) v(xdut.pd) v(xdut.vsw) v(xdut.hold) i(vavdd) i(vdvdd)
.tran 20n {tstop} uic
.csparam vddp={vdd}
.csparam dvddp={dvdd}
.control
run
meas tran t_valid when v(valid)=0.6 rise=1
meas tran iavdd_on avg i(vavdd) from=21u to=25u
meas tran idvdd_on avg i(vdvdd) from=21u to=25u
meas tran iavdd avg i(vavdd) from=34u to=44u
meas tran idvdd avg i(vdvdd) from=34u to=44u
meas tran vsw_avg avg v(xdut.vsw) from=34u to=44u
meas tran t_vsw_off when v(xdut.vsw)=0.01 fall=last
meas tran valid_sleep max v(valid) from=25.8u to=44u
meas tran pd_sleep min v(xdut.pd) from=25.8u to=44u
let valid_us = t_valid*1e6
let vsw_off_us = t_vsw_off*1e6
let vsw_mv = vsw_avg*1e3
let i_avdd_na = -iavdd*1e9
let i_dvdd_na = -idvdd*1e9
let i_na = i_avdd_na + i_dvdd_na
let power_uw = -(vddp*iavdd_on + dvddp*idvdd_on)*1e6
print valid_us vsw_off_us vsw_mv valid_sleep pd_sleep
print i_na
print i_avdd_na
print i_dvdd_na
print power_uw
.endc
.end
