* ota2_ac: OTA2 on the second integrator's capacitor network, in phase 1, phase 2 and hold.
*
* Rows: ota2_gain (gain_db, least open-loop DC gain over the three states and over the input common mode) and
* ota2_pm (pm_deg, least phase margin over the three states, R4). The method is that of ota1_ac: Tian's two
* injections at the OTA output (differential), T = (Tv Ti - 1) / (Tv + Ti + 2); A = v(out) / v(in) at the OTA's
* pins at 1 Hz; a closed-loop step in phase 1 (feedback factor near 1, the comparator as load) cross-checks PM.
* The second integrator's summing nodes stay near vcm (C3 samples a differential signal, the DAC is
* differential, R1); gain is also read at vcm -/+ 0.2 V as a margin.
* R3: each floating node (summing nodes, CMFB control node) gets a bench-only 1 Gohm DC path, the summing nodes
* to their CM from a settled clocked transient of the whole int2 (ota2 + int2_sc, inputs at vcm, v toggling each
* cycle, hold released at 3.98 us), the control node to V(ctrl) - vbn = out CM - vcm + k, where k is the charge
* that the CMFB switches leave on ctrl (and Cs's charge sharing), read from the same transient at the end of
* each phase (with k = 0, the ideal SC CMFB, the .op put the output CM 31 mV from the transient's); the bench
* prints the largest .op-to-transient difference of output and summing-node CM.
* The clocked copy has its own supply, vcm and bias, ramped from 0 over 0.5 us (transient with uic): its .op is
* never needed, and in the later .op (for the AC runs) it rests unpowered (a PWL source's DC value is its value
* at t = 0). Every node also gets a bench-only 1e14 ohm shunt (rshunt, 10 fS, open at every measured frequency):
* at ss_cold the static states' .op of ota1_ac found no solution with 1e16 ohm beside the clocked copies, and
* 1e12 ohm pulled the .op 17 to 48 mV from the transient (R3).
* Bias (R20): every OTA takes its ib from the reference leaf (ref) at the corner, pd low through 1 kohm; each
* ref's ib1 and ib2 (equal mirrors) bias two OTA copies, a spare output a diode-connected PMOS 4/2 um (an OTA's
* bias input). The .op prints the bias current it found (ib_ua).
* Switch on-resistances (int2_sc at tt): 0.6/1.2 um gates 6 kohm, rail switches 1.5 kohm, hold gates 8 kohm.
* Wires: 4 fF a summing node, 10 fF an output, and the comparator's input (10 fF).
.include cells/int2.spice
.option rshunt=1e14

.param vcmv = {vdd/2}
Vavdd avdd 0 {vdd}
Vcms vcm_s 0 {vdd/2}
Rcm vcm_s vcm 1k
Ccm vcm 0 100p

* ---- DC-path targets: summing-node CM for each static state and input-CM case (set from the transient)
Vs_p1 vs_p1 0 {vdd/2}
Vs_p2 vs_p2 0 {vdd/2}
Vs_lo vs_lo 0 {vdd/2-0.2}
Vs_hi vs_hi 0 {vdd/2+0.2}
* CMFB charge offsets k for phase 1, phase 2 and hold's phase 2 (set from the transient)
Vk_p1 vk_p1 0 0
Vk_p2 vk_p2 0 0
Vk_h2 vk_h2 0 0
* step for the closed-loop cross-check (10 fF into each summing node)
Vstp stp 0 pwl(0 0 1u 0 1.001u 1)
Bstn stn 0 v = -v(stp)

* ---- capacitor arrays (cap_cmim 25 fF units, 4.03 um squares; separate instances)
.subckt c25x24 a b
XC1 a b cap_cmim w=4.03u l=4.03u
XC2 a b cap_cmim w=4.03u l=4.03u
XC3 a b cap_cmim w=4.03u l=4.03u
XC4 a b cap_cmim w=4.03u l=4.03u
XC5 a b cap_cmim w=4.03u l=4.03u
XC6 a b cap_cmim w=4.03u l=4.03u
XC7 a b cap_cmim w=4.03u l=4.03u
XC8 a b cap_cmim w=4.03u l=4.03u
XC9 a b cap_cmim w=4.03u l=4.03u
XC10 a b cap_cmim w=4.03u l=4.03u
XC11 a b cap_cmim w=4.03u l=4.03u
XC12 a b cap_cmim w=4.03u l=4.03u
XC13 a b cap_cmim w=4.03u l=4.03u
XC14 a b cap_cmim w=4.03u l=4.03u
XC15 a b cap_cmim w=4.03u l=4.03u
XC16 a b cap_cmim w=4.03u l=4.03u
XC17 a b cap_cmim w=4.03u l=4.03u
XC18 a b cap_cmim w=4.03u l=4.03u
XC19 a b cap_cmim w=4.03u l=4.03u
XC20 a b cap_cmim w=4.03u l=4.03u
XC21 a b cap_cmim w=4.03u l=4.03u
XC22 a b cap_cmim w=4.03u l=4.03u
XC23 a b cap_cmim w=4.03u l=4.03u
XC24 a b cap_cmim w=4.03u l=4.03u
.ends c25x24
.subckt c25x8 a b
XC1 a b cap_cmim w=4.03u l=4.03u
XC2 a b cap_cmim w=4.03u l=4.03u
XC3 a b cap_cmim w=4.03u l=4.03u
XC4 a b cap_cmim w=4.03u l=4.03u
XC5 a b cap_cmim w=4.03u l=4.03u
XC6 a b cap_cmim w=4.03u l=4.03u
XC7 a b cap_cmim w=4.03u l=4.03u
XC8 a b cap_cmim w=4.03u l=4.03u
.ends c25x8
.subckt c25x3 a b
XC1 a b cap_cmim w=4.03u l=4.03u
XC2 a b cap_cmim w=4.03u l=4.03u
XC3 a b cap_cmim w=4.03u l=4.03u
.ends c25x3

* ---- one static state of the integrator around OTA2. ph1 = 1: phase 1 (C3 and C5 off the summing nodes);
* ph1 = 0: phase 2 (C3 + C5 on the summing nodes through their right-plate gate, left plates on vcm / a rail).
* hd = 1: hold (C4 shorted by the hold gates). vi, ii: Tian's injections. sdc = 1: summing-node DC path.
.subckt st avdd vcm vsum stp stn vk ib params: ph1=1 hd=0 vi=0 ii=0 sdc=1
* bias from the reference's output ib (ammeter Vib: the bias current the .op found)
Vib ib ibo 0
Xo avdd 0 0 ibo vcm sumn sump ap an q1 q1b q2 q2b qh ota2
Vq1 q1 0 {ph1*vdd}
Vq1b q1b 0 {(1-ph1)*vdd}
Vq2 q2 0 {(1-ph1)*vdd}
Vq2b q2b 0 {ph1*vdd}
Vqh qh 0 {hd*vdd}
* Tian's probe, differential: bp - ap = vi, bn - an = -vi; current ii into bp, -ii into bn
VTp bp ap dc 0 ac {vi}
VTn bn an dc 0 ac {vi} 180
ITp 0 bp dc 0 ac {ii}
ITn 0 bn dc 0 ac {ii} 180
* feedback capacitors C4 (24 x 25 fF), wires, comparator input
XC4p sump bp c25x24
XC4n sumn bn c25x24
Xwsp sump 0 cparasitic c=4f
Xwsn sumn 0 cparasitic c=4f
Xwop bp 0 cparasitic c=10f
Xwon bn 0 cparasitic c=10f
Xcmp bp 0 cparasitic c=10f
Xcmn bn 0 cparasitic c=10f
* phase 2: C3 (8 x 25 fF) and C5 (3 x 25 fF) share the right plate, joined to the summing node
R2p sump rp {ph1 ? 1e12 : 6e3}
XC3p l3p rp c25x8
R3p l3p vcm 6e3
XC5p l5p rp c25x3
R5p l5p vcm 1.5e3
R2n sumn rn {ph1 ? 1e12 : 6e3}
XC3n l3n rn c25x8
R3n l3n vcm 6e3
XC5n l5n rn c25x3
R5n l5n vcm 1.5e3
* hold gates across C4
Rhp sump bp {hd ? 8e3 : 1e12}
Rhn sumn bn {hd ? 8e3 : 1e12}
* step injection (closed-loop cross-check)
Cstp sump stp 10f
Cstn sumn stn 10f
* bench-only DC paths (1 Gohm)
Rdp sump edp {sdc ? 1e9 : 1e15}
Rdn sumn edn {sdc ? 1e9 : 1e15}
Bdp edp 0 v = v(vsum) + 0.5*(v(bp)-v(bn))
Bdn edn 0 v = v(vsum) - 0.5*(v(bp)-v(bn))
Rdc xo.ctrl ectl 1g
Bctl ectl 0 v = v(xo.vbn) + 0.5*(v(bp)+v(bn)) - v(vcm) + v(vk)
* observers
Bcmo cmo 0 v = 0.5*(v(ap)+v(an))
Bcms cms 0 v = 0.5*(v(sump)+v(sumn))
.ends st

* ---- bias: the reference leaf at the corner, pd low through 1 kohm; one ref for each pair of copies below
Rpd pdr 0 1k
Xr1 avdd 0 pdr ib_p1v ib_p1i ref
Xr2 avdd 0 pdr ib_p2v ib_p2i ref
Xr3 avdd 0 pdr ib_h1v ib_h1i ref
Xr4 avdd 0 pdr ib_h2v ib_h2i ref
Xr5 avdd 0 pdr ib_p1lo ib_p1hi ref
Xr6 avdd 0 pdr ib_p2lo ib_p2hi ref
Xr7 avdd 0 pdr ibsp ib_step ref
XLsp ibsp ibsp avdd avdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* phase 1, phase 2, hold in phase 1 (outputs clamped: CMFB precharge), hold in phase 2 (free, C4 shorted):
* voltage and current runs
Xp1v avdd vcm vs_p1 0 0 vk_p1 ib_p1v st ph1=1 hd=0 vi=1 ii=0
Xp1i avdd vcm vs_p1 0 0 vk_p1 ib_p1i st ph1=1 hd=0 vi=0 ii=1
Xp2v avdd vcm vs_p2 0 0 vk_p2 ib_p2v st ph1=0 hd=0 vi=1 ii=0
Xp2i avdd vcm vs_p2 0 0 vk_p2 ib_p2i st ph1=0 hd=0 vi=0 ii=1
Xh1v avdd vcm vs_p1 0 0 vk_p1 ib_h1v st ph1=1 hd=1 vi=1 ii=0 sdc=0
Xh1i avdd vcm vs_p1 0 0 vk_p1 ib_h1i st ph1=1 hd=1 vi=0 ii=1 sdc=0
Xh2v avdd vcm vs_p2 0 0 vk_h2 ib_h2v st ph1=0 hd=1 vi=1 ii=0 sdc=0
Xh2i avdd vcm vs_p2 0 0 vk_h2 ib_h2i st ph1=0 hd=1 vi=0 ii=1 sdc=0
* input common mode at vcm - 0.2 and vcm + 0.2 V, phase 1 and phase 2
Xp1lo avdd vcm vs_lo 0 0 vk_p1 ib_p1lo st ph1=1 hd=0 vi=1 ii=0
Xp1hi avdd vcm vs_hi 0 0 vk_p1 ib_p1hi st ph1=1 hd=0 vi=1 ii=0
Xp2lo avdd vcm vs_lo 0 0 vk_p2 ib_p2lo st ph1=0 hd=0 vi=1 ii=0
Xp2hi avdd vcm vs_hi 0 0 vk_p2 ib_p2hi st ph1=0 hd=0 vi=1 ii=0
* closed-loop step, phase 1
Xstep avdd vcm vs_p1 stp stn vk_p1 ib_step st ph1=1 hd=0 vi=0 ii=0

* ---- clocked transient: int2 (ota2 + int2_sc) with the comparator's input as load, inputs at vcm, v toggling
* each cycle. Phase 1 is the clock's high half (0 to 0.46 us of each cycle: the run starts in phase 1, so
* every switched plate has a DC path at t = 0); p1d/p2d fall 5 ns after p1/p2; 2 ns edges. Hold 0 to 3.98 us.
Vp1 p1_r 0 pulse({vdd} 0 462n 2n 2n 536n 1u)
Vp1b p1b_r 0 pulse(0 {vdd} 462n 2n 2n 536n 1u)
Vp1d p1d_r 0 pulse({vdd} 0 467n 2n 2n 531n 1u)
Vp1db p1db_r 0 pulse(0 {vdd} 467n 2n 2n 531n 1u)
Vp2 p2_r 0 pulse(0 {vdd} 500n 2n 2n 460n 1u)
Vp2b p2b_r 0 pulse({vdd} 0 500n 2n 2n 460n 1u)
Vp2d p2d_r 0 pulse(0 {vdd} 500n 2n 2n 465n 1u)
Vp2db p2db_r 0 pulse({vdd} 0 500n 2n 2n 465n 1u)
Vv v_r 0 pulse(0 {vdd} 480n 2n 2n 998n 2u)
Vvb vb_r 0 pulse({vdd} 0 480n 2n 2n 998n 2u)
* hold released in the non-overlap before the phase 1 that starts at 4 us
Vhold hold_r 0 pwl(0 {vdd} 3.98u {vdd} 3.982u 0)
* every clocked-copy stimulus is scaled by the supply ramp (0 at t = 0): in the .op of the AC runs the clocked
* copies rest with every node at 0 (with the clocks at AVDD on unpowered switches the .op found no solution).
* run = 0 keeps the clocked copy unpowered for the whole of the later step transient (no clock edges to pay for)
Vrun run 0 1
Von on_r 0 pwl(0 0 0.5u 1)
Bon on 0 v = v(on_r)*v(run)
Bp1 p1 0 v = v(p1_r)*v(on)
Bp1b p1b 0 v = v(p1b_r)*v(on)
Bp1d p1d 0 v = v(p1d_r)*v(on)
Bp1db p1db 0 v = v(p1db_r)*v(on)
Bp2 p2 0 v = v(p2_r)*v(on)
Bp2b p2b 0 v = v(p2b_r)*v(on)
Bp2d p2d 0 v = v(p2d_r)*v(on)
Bp2db p2db 0 v = v(p2db_r)*v(on)
Bv v 0 v = v(v_r)*v(on)
Bvb vb 0 v = v(vb_r)*v(on)
Bhold hold 0 v = v(hold_r)*v(on)
* the clocked copy's own supply and vcm (1 kohm, 100 pF), ramped from 0 over 0.5 us (the run is uic); its bias
* from a reference on that supply (ib2, OTA2's output in the product; ib1 on a diode-connected PMOS 4/2 um, an
* OTA's bias input), pd low through 1 kohm
Bavddt avddt 0 v = {vdd}*v(on)
Bcmts vcmt_s 0 v = {vdd/2}*v(on)
Rcmt vcmt_s vcmt 1k
Ccmt vcmt 0 100p
Rpdt pdt 0 1k
Xrt avddt 0 pdt ibts ibt ref
XLts ibts ibts avddt avddt sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xt avddt 0 0 ibt vcmt vcmt vcmt v vb p1 p1b p1d p1db p2 p2b p2d p2db hold otp otn int2
Xctp otp 0 cparasitic c=10f
Xctn otn 0 cparasitic c=10f
Bcml cml 0 v = 0.5*(v(otp)+v(otn))
Bcsl csl 0 v = 0.5*(v(xt.sump)+v(xt.sumn))
* the run starts from all nodes at 0 with the supplies ramping, in hold's phase 1 (clamp on); a bench-only
* 100 Gohm path from the CMFB control node to vss (at most 10 pA)
Rtct xt.xota.ctrl 0 1e11

.control
set num_threads=1
* Every analysis ends after a fixed count (R15): transients by `stop after` a fixed number of accepted points
* (at most itl4 = 10 iterations a point); no search loops on a result. Operating points skip the plain Newton
* start (noopiter), which on the OTA1 bench ran its itl1 iterations into a NaN before the gmin stepping
* (ngspice's adaptive stepping: its fixed-count forms failed at their first step on the OTA1 bench).
option method=gear reltol=1e-4 noopiter itl1=100 itl2=50 itl4=10
* ---- clocked transient, at most 6000 accepted points
stop after 6000
tran 10n 8u uic
delete all
let ntr = length(time)
let ttr = time[ntr-1]
echo "clocked transient: $&ntr points to $&ttr s"
if ttr < 7.99e-6
  echo "error: the clocked transient ended at $&ttr s (point limit or a stop): no figure from it is valid"
  quit
end
* end of phase 1 and of phase 2 (20 ns before the fall of p1 / p2), in hold (cycle 3) and free (cycle 7)
meas tran t_cm_h1 find v(cml) at=3.44u
meas tran t_cm_h2 find v(cml) at=3.94u
meas tran t_cm_p1 find v(cml) at=7.44u
meas tran t_cm_p2 find v(cml) at=7.94u
meas tran t_cs_p1 find v(csl) at=7.44u
meas tran t_cs_p2 find v(csl) at=7.94u
meas tran t_vcm find v(vcmt) at=7.94u
set t_cm_h1 = "$&t_cm_h1"
set t_cm_h2 = "$&t_cm_h2"
set t_cm_p1 = "$&t_cm_p1"
set t_cm_p2 = "$&t_cm_p2"
set t_cs_p1 = "$&t_cs_p1"
set t_cs_p2 = "$&t_cs_p2"
* CMFB charge offsets: k = V(ctrl) - vbn - (out CM - vcm) at the end of phase 1, phase 2 and hold's phase 2
let kk = v(xt.xota.ctrl) - v(xt.xota.vbn) - v(cml) + v(vcmt)
meas tran k_p1 find kk at=7.44u
meas tran k_p2 find kk at=7.94u
meas tran k_h2 find kk at=3.94u
set k_p1 = "$&k_p1"
set k_p2 = "$&k_p2"
set k_h2 = "$&k_h2"
meas tran t_cm_end find v(cml) at=7.94u
let cm_err_mv = 1000*(t_cm_end - t_vcm)
echo "cm_err_mv = $&cm_err_mv"

* ---- static states: DC paths from the transient, then .op; R3 check
alter vs_p1 dc = $t_cs_p1
alter vs_p2 dc = $t_cs_p2
alter vk_p1 dc = $k_p1
alter vk_p2 dc = $k_p2
alter vk_h2 dc = $k_h2
op
let r3 = abs(v(xp1v.cmo) - $t_cm_p1)
let e = abs(v(xp2v.cmo) - $t_cm_p2)
if e > r3
  let r3 = e
end
let e = abs(v(xh1v.cmo) - $t_cm_h1)
if e > r3
  let r3 = e
end
let e = abs(v(xh2v.cmo) - $t_cm_h2)
if e > r3
  let r3 = e
end
let e = abs(v(xp1v.cms) - $t_cs_p1)
if e > r3
  let r3 = e
end
let e = abs(v(xp2v.cms) - $t_cs_p2)
if e > r3
  let r3 = e
end
let r3_op_err_mv = 1000*r3
echo "r3_op_err_mv = $&r3_op_err_mv"
* the bias current that the .op found in the phase-1 copy (from its reference's ib1)
let ib_ua = -i(v.xp1v.vib)*1e6
echo "ib_ua = $&ib_ua"
print v(xp1v.cmo) v(xp1v.cms) v(xp2v.cmo) v(xp2v.cms) v(xh1v.cmo) v(xh2v.cmo) v(xp1lo.cms) v(xp1hi.cms)
print v(xp1v.xo.ctrl) v(xp1v.xo.vbn) v(xp1v.xo.fp) v(xp1v.xo.sp) v(xp1v.xo.tail) v(xp1v.xo.vbnc) v(xp1v.xo.vbpc) v(xp1v.ibo)

* ---- loop gain and open-loop gain
ac dec 20 1 10g
* open-loop gain at the OTA pins (inp = sumn, inn = sump), at 1 Hz
let a_p1 = (v(xp1v.ap)-v(xp1v.an))/(v(xp1v.sumn)-v(xp1v.sump))
let a_p2 = (v(xp2v.ap)-v(xp2v.an))/(v(xp2v.sumn)-v(xp2v.sump))
let a_h1 = (v(xh1v.ap)-v(xh1v.an))/(v(xh1v.sumn)-v(xh1v.sump))
let a_h2 = (v(xh2v.ap)-v(xh2v.an))/(v(xh2v.sumn)-v(xh2v.sump))
let a_p1lo = (v(xp1lo.ap)-v(xp1lo.an))/(v(xp1lo.sumn)-v(xp1lo.sump))
let a_p1hi = (v(xp1hi.ap)-v(xp1hi.an))/(v(xp1hi.sumn)-v(xp1hi.sump))
let a_p2lo = (v(xp2lo.ap)-v(xp2lo.an))/(v(xp2lo.sumn)-v(xp2lo.sump))
let a_p2hi = (v(xp2hi.ap)-v(xp2hi.an))/(v(xp2hi.sumn)-v(xp2hi.sump))
let gain_p1_db = db(a_p1[0])
let gain_p2_db = db(a_p2[0])
* hold: the free state (phase 2, C2 shorted); in hold's phase 1 the outputs are clamped to vcm
let gain_hold_db = db(a_h2[0])
let gain_cm_lo_db = db(a_p1lo[0])
if db(a_p2lo[0]) < gain_cm_lo_db
  let gain_cm_lo_db = db(a_p2lo[0])
end
let gain_cm_hi_db = db(a_p1hi[0])
if db(a_p2hi[0]) < gain_cm_hi_db
  let gain_cm_hi_db = db(a_p2hi[0])
end
let gain_db = gain_p1_db
if gain_p2_db < gain_db
  let gain_db = gain_p2_db
end
if gain_hold_db < gain_db
  let gain_db = gain_hold_db
end
if gain_cm_lo_db < gain_db
  let gain_db = gain_cm_lo_db
end
if gain_cm_hi_db < gain_db
  let gain_db = gain_cm_hi_db
end
* Tian: Tv = -v(a)/v(b) in the voltage run, Ti = -i(a->b)/i(into load) in the current run (differential)
let tv = -(v(xp1v.ap)-v(xp1v.an))/(v(xp1v.bp)-v(xp1v.bn))
let io = -(i(v.xp1i.vtp)-i(v.xp1i.vtn))
let ti = -io/(io + 2)
let t_p1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -(v(xp2v.ap)-v(xp2v.an))/(v(xp2v.bp)-v(xp2v.bn))
let io = -(i(v.xp2i.vtp)-i(v.xp2i.vtn))
let ti = -io/(io + 2)
let t_p2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -(v(xh1v.ap)-v(xh1v.an))/(v(xh1v.bp)-v(xh1v.bn))
let io = -(i(v.xh1i.vtp)-i(v.xh1i.vtn))
let ti = -io/(io + 2)
let t_h1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -(v(xh2v.ap)-v(xh2v.an))/(v(xh2v.bp)-v(xh2v.bn))
let io = -(i(v.xh2i.vtp)-i(v.xh2i.vtn))
let ti = -io/(io + 2)
let t_h2 = (tv*ti - 1)/(tv + ti + 2)
let mt_p1 = mag(t_p1)
let mt_p2 = mag(t_p2)
let mt_h1 = mag(t_h1)
let mt_h2 = mag(t_h2)
let ph_p1 = cph(t_p1)*180/pi
let ph_p2 = cph(t_p2)*180/pi
let ph_h1 = cph(t_h1)*180/pi
let ph_h2 = cph(t_h2)*180/pi
echo "gain_db = $&gain_db"
echo "gain_p1_db = $&gain_p1_db"
echo "gain_p2_db = $&gain_p2_db"
echo "gain_hold_db = $&gain_hold_db"
echo "gain_cm_lo_db = $&gain_cm_lo_db"
echo "gain_cm_hi_db = $&gain_cm_hi_db"
let nopm = 0
* phase margin at the first fall of |T| through 1; a loop whose gain never falls through 1 has no phase margin
* to measure: the run then prints no phase-margin figure (so rows ota1_pm / ota2_pm get no value and fail),
* while the gain figures above still stand; a failed meas would keep the last state's value, so none is left
* to fail
foreach st p1 p2 h2
  let mt = mt_$st
  let ph = ph_$st
  let nt = length(mt)
  if (vecmax(mt) > 1) & (mt[nt-1] < 1)
    meas ac fu when mt=1 fall=1
    meas ac phu find ph at=$&fu
    let pmx = 180 + phu
    let fux = fu/1e6
  else
    echo "note: loop gain in state $st never falls through 1: no phase margin is printed"
    let nopm = 1
    let pmx = 0
    let fux = 0
  end
  set pm_$st = "$&pmx"
  set fu_$st = "$&fux"
end
let pm_p1_deg = $pm_p1
let pm_p2_deg = $pm_p2
let pm_hold_deg = $pm_h2
let pm_deg = pm_p1_deg
if pm_p2_deg < pm_deg
  let pm_deg = pm_p2_deg
end
if pm_hold_deg < pm_deg
  let pm_deg = pm_hold_deg
end
let ugf_p1_mhz = $fu_p1
let ugf_p2_mhz = $fu_p2
let ugf_hold_mhz = $fu_h2
* GBW on the load: |A| x f at 1 MHz (on the -20 dB/decade slope), least of phase 1 and phase 2
let ma_p1 = mag(a_p1)
let ma_p2 = mag(a_p2)
meas ac am1 find ma_p1 at=1e6
meas ac am2 find ma_p2 at=1e6
let gbw_mhz = am1
if am2 < am1
  let gbw_mhz = am2
end
echo "gbw_mhz = $&gbw_mhz"
if nopm = 0
  echo "pm_deg = $&pm_deg"
  echo "pm_p1_deg = $&pm_p1_deg"
  echo "pm_p2_deg = $&pm_p2_deg"
  echo "pm_hold_deg = $&pm_hold_deg"
  echo "ugf_p1_mhz = $&ugf_p1_mhz"
  echo "ugf_p2_mhz = $&ugf_p2_mhz"
  echo "ugf_hold_mhz = $&ugf_hold_mhz"
end

* ---- closed-loop step (phase 1), from the .op of the static states: overshoot of the differential output.
* The clocked copy stays unpowered (run = 0), so the clock edges no longer set the time step: at most 2 ns (left
* free it took 499 points and read 2.8 % at ss_cold); at most 6000 accepted points.
alter vrun dc = 0
stop after 6000
tran 1n 3u 0 2n
delete all
let nst = length(time)
let tst = time[nst-1]
echo "step transient: $&nst points to $&tst s"
if tst < 2.99e-6
  echo "error: the step transient ended at $&tst s: no overshoot figure"
  quit
end
let sd = v(xstep.ap) - v(xstep.an)
meas tran s0 find sd at=0.99u
meas tran s1 find sd at=3u
meas tran smin min sd from=1u to=3u
meas tran smax max sd from=1u to=3u
if s1 < s0
  let step_overshoot_pct = 100*(s1 - smin)/(s0 - s1)
else
  let step_overshoot_pct = 100*(smax - s1)/(s1 - s0)
end
echo "step_overshoot_pct = $&step_overshoot_pct"

.endc
.end
