* ref_start: start-up of the current reference (row ref_start: start_us at most 10 us at every corner)
* Four copies of the reference in one transient, each with its own supply through 0.5 ohm of bond wire,
* each output loaded as in the core (R20): ib1 by the ota1 leaf, ib2 by the ota2 leaf, each in the wake's hold
* (hold high, clocks stopped in phase 1, so the precharge clamps its outputs to vcm and its CMFB node to vbn),
* with pd shared with the reference; vcm is AVDD/2 through 1 kohm (100 pF), the OTA inputs on vcm. The OTAs'
* bias inputs are the real load: OTA1's ib pin carries about 184 um2 of PMOS gate, and in power-down each OTA
* pulls its ib to avdd, from where the reference must pull it down at the pd release.
*  (a) pd release: AVDD at {vdd} from t = 0, pd high (AVDD level, 2 ns edges through 1 kohm, as from the pd
*      shifter) until 20 us, then released. Origin: pd at half swing.
*  (b) AVDD ramps from 0 with pd held low (the hardest case for the start-up: no pd edge to kick it), from
*      t = 1 us to {vdd} in 1 us (hot plug), 10 us (a regulator's soft start) and 100 us (a slow supply).
*      Origin: AVDD at 90 % of its final value (the supply's power-good point).
* Start time: from the origin to the last moment either output current is outside +-5 % of its final value
* (the mean over 120..130 us); 0 if both were already within 5 % at the origin.
* Figures: start_us (largest of all), start_pd_us, start_ramp_us (largest of the three ramps), ib1_ua, ib2_ua
* (settled, case a), i_pd_na (reference in power-down: its avdd pin plus both sinks, mean over 15..20 us of the
* transient, not .op), i_run_ua (the same, running: the 4 uA budget).

* --- (a) pd release ---
VAA sa 0 {vdd}
RBA sa avdda 0.5
VMA avdda avdda_ref 0
VPA spa 0 PWL(0 {vdd} 20u {vdd} 20.002u 0)
RPA spa pda 1k
XREFA avdda_ref 0 pda ib1a ib2a ref
Bvca vcsa 0 v = 0.5*v(avdda)
Rvca vcsa vca 1k
Cvca vca 0 100p
XO1A avdda 0 pda nla1 vca vca vca o1pa o1na avdda 0 0 avdda avdda ota1
XO2A avdda 0 pda nla2 vca vca vca o2pa o2na avdda 0 0 avdda avdda ota2
VM1A nla1 ib1a 0
VM2A nla2 ib2a 0

* --- (b) AVDD ramps with pd low: 1 us, 10 us, 100 us ---
.subckt rampref a ib1 ib2 params: tr=10u
VA sa 0 PWL(0 0 1u 0 {1u+tr} {vdd})
RB sa a 0.5
RP a0 0 1k
XREF a 0 a0 nb1 nb2 ref
Bvc vcs 0 v = 0.5*v(a)
Rvc vcs vc 1k
Cvc vc 0 100p
XO1 a 0 a0 nl1 vc vc vc o1p o1n a 0 0 a a ota1
XO2 a 0 a0 nl2 vc vc vc o2p o2n a 0 0 a a ota2
VM1 nl1 nb1 0
VM2 nl2 nb2 0
* sink currents copied out to the top level (zero-impedance readouts: no load on the circuit)
H1 ib1 0 VM1 1
H2 ib2 0 VM2 1
.ends rampref
XB1 avddb1 ib1b1 ib2b1 rampref tr=1u
XB2 avddb2 ib1b2 ib2b2 rampref tr=10u
XB3 avddb3 ib1b3 ib2b3 rampref tr=100u

.save v(pda) v(avdda) i(VMA) i(VM1A) i(VM2A)
.save v(avddb1) v(ib1b1) v(ib2b1) v(avddb2) v(ib1b2) v(ib2b2) v(avddb3) v(ib1b3) v(ib2b3)
.control
tran 10n 130u 0 10n
* settled values: mean over the last 10 us
meas tran i1a avg i(VM1A) from=120u to=130u
meas tran i2a avg i(VM2A) from=120u to=130u
meas tran iva avg i(VMA) from=120u to=130u
meas tran ipd1 avg i(VMA) from=15u to=20u
meas tran ipd2 avg i(VM1A) from=15u to=20u
meas tran ipd3 avg i(VM2A) from=15u to=20u
let e1a = abs(i(VM1A)/i1a - 1)
let e2a = abs(i(VM2A)/i2a - 1)
meas tran vsup find v(avdda) at=10u
let vhalf = vsup/2
meas tran t0a when v(pda)=$&vhalf fall=1
meas tran t1a when e1a=0.05 cross=last
meas tran t2a when e2a=0.05 cross=last
let spd = (t1a + t2a + abs(t1a - t2a))/2 - t0a
let spd = (spd + abs(spd))/2
let srp = 0
foreach r 1 2 3
  meas tran f1 avg v(ib1b$r) from=120u to=130u
  meas tran f2 avg v(ib2b$r) from=120u to=130u
  let e1 = abs(v(ib1b$r)/f1 - 1)
  let e2 = abs(v(ib2b$r)/f2 - 1)
  meas tran vfin find v(avddb$r) at=125u
  let vpg = 0.9*vfin
  meas tran t0 when v(avddb$r)=$&vpg rise=1
  meas tran t1 when e1=0.05 cross=last
  meas tran t2 when e2=0.05 cross=last
  let s = (t1 + t2 + abs(t1 - t2))/2 - t0
  let s = (s + abs(s))/2
  echo "ramp $r: settled ib1 $&f1 ib2 $&f2, power-good at $&t0 s, within 5 % $&s s after it"
  let srp = (srp + s + abs(srp - s))/2
end
let st = (spd + srp + abs(spd - srp))/2
let start_us = st*1e6
let start_pd_us = spd*1e6
let start_ramp_us = srp*1e6
let ib1_ua = i1a*1e6
let ib2_ua = i2a*1e6
let i_pd_na = (ipd1 + ipd2 + ipd3)*1e9
let i_run_ua = (iva + i1a + i2a)*1e6
print start_us start_pd_us start_ramp_us ib1_ua ib2_ua i_pd_na i_run_ua
.endc
.end
