* pd: power-down current (row pd_current, 85 C fast corner: at most 200 nA from both supplies; stretch 50 nA).
* Sleep is entered from a running conversion (en falls at 15.7 us, in the clock's low half) and the clock keeps
* running at the pin (R6). The currents of avdd and dvdd are averaged apart over the last 10 clock cycles of a
* 40 us sleep, from the transient (an operating point would leave latches metastable).
.param vin_frac=0.75
.param tclk0=1u
.param tstop=56u
.include benches/fixture.inc
Vrst rst_s 0 pwl(0 0 0.8u 0 0.802u {dvdd})
Ven en_s 0 pwl(0 0 2.7u 0 2.702u {dvdd} 15.7u {dvdd} 15.702u 0)
Vvin vin_s 0 pwl(0 0 {tdv} 0 {tdv+tramp} {vin_frac*vdd})
.save v(valid) v(xdut.pd) i(vavdd) i(vdvdd)
.tran 20n {tstop} uic
.control
run
meas tran iavdd avg i(vavdd) from=46u to=56u
meas tran idvdd avg i(vdvdd) from=46u to=56u
meas tran valid_sleep max v(valid) from=16u to=56u
let i_avdd_na = -iavdd*1e9
let i_dvdd_na = -idvdd*1e9
let i_na = i_avdd_na + i_dvdd_na
print i_na
print i_avdd_na
print i_dvdd_na
.endc
.end
