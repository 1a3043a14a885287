* ref_start: start-up of the current reference (row ref_start, figure start_us, at most 10 us)
* Two instances in one transient, each with its own supply:
*  (a) AVDD settled at {vdd}, pd held high (power-down) for 10 us, then released with a 5 ns edge at t = 10 us
*  (b) AVDD ramped from 0 to {vdd} over 2 us, from t = 10 us, through 0.5 ohm of bond wire, pd low
* Each bias output sinks its current from a diode-connected sg13_hv_pmos W=2u L=2u on avdd (the OTA's ib input).
* Start time: from the event to the last moment either output current is outside +-5 % of its final value.
* ipd_na: supply current of (a) in power-down, averaged over 6..10 us of the transient (not .op).

* --- (a) pd release ---
VAA sa 0 {vdd}
RBA sa avdda 0.5
VMA avdda avdda_ref 0
VPA spa 0 PWL(0 {vdd} 10u {vdd} 10.005u 0)
RPA spa pda 1k
XREFA avdda_ref 0 pda ib1a ib2a ref
XLA1 nla1 nla1 avdda avdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLA2 nla2 nla2 avdda avdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VM1A nla1 ib1a 0
VM2A nla2 ib2a 0

* --- (b) AVDD ramp with pd low ---
VAB sb 0 PWL(0 0 10u 0 12u {vdd})
RBB sb avddb 0.5
VPB spb 0 0
RPB spb pdb 1k
XREFB avddb 0 pdb ib1b ib2b ref
XLB1 nlb1 nlb1 avddb avddb sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLB2 nlb2 nlb2 avddb avddb sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VM1B nlb1 ib1b 0
VM2B nlb2 ib2b 0

.save i(VMA) i(VM1A) i(VM2A) i(VM1B) i(VM2B)
.control
tran 5n 40u 0 10n
* final values: mean over the last 5 us
meas tran i1a avg i(VM1A) from=35u to=40u
meas tran i2a avg i(VM2A) from=35u to=40u
meas tran i1b avg i(VM1B) from=35u to=40u
meas tran i2b avg i(VM2B) from=35u to=40u
meas tran ipd avg i(VMA) from=6u to=10u
let e1a = abs(i(VM1A)/i1a - 1)
let e2a = abs(i(VM2A)/i2a - 1)
let e1b = abs(i(VM1B)/i1b - 1)
let e2b = abs(i(VM2B)/i2b - 1)
meas tran t1a when e1a=0.05 cross=last
meas tran t2a when e2a=0.05 cross=last
meas tran t1b when e1b=0.05 cross=last
meas tran t2b when e2b=0.05 cross=last
let spd = (t1a > t2a ? t1a : t2a) - 10u
let srp = (t1b > t2b ? t1b : t2b) - 10u
let st = spd > srp ? spd : srp
let start_us = st*1e6
let start_pd_us = spd*1e6
let start_ramp_us = srp*1e6
let ib1_ua = i1a*1e6
let ib2_ua = i2a*1e6
let ipd_na = ipd*1e9
let ib1_ramp_ua = i1b*1e6
let ib2_ramp_ua = i2b*1e6
print start_us start_pd_us start_ramp_us ib1_ua ib2_ua ipd_na
print ib1_ramp_ua ib2_ramp_ua
.endc
.end
