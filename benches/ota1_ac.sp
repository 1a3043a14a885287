* ota1_ac: OTA1 on the first integrator's capacitor network, in phase 1, phase 2 and hold.
*
* Rows: ota1_gain (gain_db, least open-loop DC gain over the three states and over the input common mode
* vcm - 0.45, vcm, vcm + 0.6 V: R2's plan of -0.4 to +0.6 V, widened below to the -0.424 V that the summing nodes
* reach at the end of a phase in the loop at vin 0.98 VDD, design notes, R2) and ota1_pm (pm_deg, least phase
* margin over the three states, R4).
* Three circuits, one after the other (R17): this deck's clocked transient (five int1 copies), then the static
* states (benches/ota1_ac_states.cir: thirteen OTAs, each on its int1_sc), then the servo copies for the swing
* (benches/ota1_ac_swing.cir), which the control section puts behind this run's own header
* (benches/ota1_ac_states.sh) and loads with `source`. With both in one circuit every
* transient point evaluated the static OTAs and every .op, AC, sweep and step point the clocked copies.
* Bias (R20): every OTA takes its ib from the reference leaf (ref) at the corner, pd low through 1 kohm; each
* ref's ib1 and ib2 (equal mirrors) bias two OTA copies, a spare output a diode-connected PMOS 4/2 um (an OTA's
* bias input). The .op prints the bias current it found (ib_ua).
* Loop gain: Tian's two injections at the OTA output (a series voltage source and a shunt current source,
* differential), T = (Tv Ti - 1) / (Tv + Ti + 2); the open-loop gain A is read at the OTA's own pins in the same
* run, A = v(out) / v(in) at 1 Hz. PM is cross-checked by a closed-loop step in phase 1 (the state of least
* margin: feedback factor near 1, integrator 2's C3 as load). In hold's phase 1 the precharge clamps the outputs,
* so the loop gain there stays below 1 (printed); the hold row's margin is that of hold's phase 2, where the OTA
* runs free with C2 shorted.
* R3: in a static state the summing nodes and the CMFB control node see only capacitors and off switches. Each
* gets a bench-only DC path of 1 Gohm (open above a few hundred Hz): the summing nodes to their common mode from
* a settled clocked transient (with the differential part fed back, so the output sits at zero; the common mode
* is also held through 1 Mohm that carries no differential current), the CMFB control node to
* V(ctrl) - vbn = out CM - vcm + k, where k is the charge that the CMFB switches leave on ctrl (and Cs's charge
* sharing), read from the same transient at the end of each phase. The bench runs that clocked transient first
* (the whole int1, ota1 + int1_sc, with integrator 2's input switches and C3), sets the DC paths from it, and
* prints the largest .op-to-transient difference of output and summing-node CM (r3_op_err_mv).
* R7, unaided: two int1 copies start with OTA1's CMFB node ctrl and both plates of each CMFB sampling capacitor
* at vss (xlo) and at avdd (xhi), held with their clocks stopped, then are released at 1.49 us straight into free
* running, so that the precharge never acts; the output CM is read at the end of each phase, and
* cmfb_*_settle_us is the time from the release until it stays within 10 mV of vcm (21 phase ends to 11.94 us;
* cmfb_*_settled = 0 and cmfb_*_end_mv say when it has not).
* R7, precharged (the wake's own start): two more copies (plo, phi) start the same way at vss and at avdd, are
* released at 0.98 us into N_HOLD = 14 clock cycles with hold high (the precharge pre = pd OR (hold AND p1)
* clamps in each phase 1), hold falls at 14.98 us and data-valid is two cycles later (N_FREE = 2). Printed: the
* output CM error at hold release (pre_*_rel_mv), at data-valid (pre_*_valid_mv), and the worst at the four
* phase ends between them (pre_*_max_mv), and at data-valid the distance from the settled copy xref at the same
* instant (pre_*_valid_dev_mv: what is left of the start, apart from the CMFB's own offset at that point).
* R15: every analysis ends after a fixed count (the .control section says how), so that a broken OTA still ends
* within the bench's time-out.
* Gain against output swing (second review case): a servo copy forces the differential output from -1.6 to
* +1.6 V (+/-0.8 V per side) at each input CM; gain_swing_db is the least incremental gain at 0.8 V per side
* and ein_cubic_uv the third-order part of the input error at 0.8 V peak (fit e = k1 vo + k3 vo^3).
* Switch on-resistances (from int1_sc and int2_sc at tt): right-plate gates 3.6 kohm, rail switches 1.5 kohm,
* hold gates 8 kohm, integrator 2's input gates 6 kohm each. Wires: 6 fF a summing node, 15 fF an output.
.include cells/int1.spice
* the reference leaf (a listed cell under signoff/bismod.toml, which then supplies it; signoff/int1.toml lists only
* the drawn leaves)
.include cells/ref.spice
.option rshunt=1e14

* capacitor array of integrator 2's C3 (cap_cmim units; separate instances)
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
* ---- clocked transient: int1 (ota1 + int1_sc) with integrator 2's input switches and C3, vin = vcm, v toggling
* each cycle. Phase 1 is the clock's high half (0 to 0.46 us of each cycle: the run starts in phase 1, so
* every switched plate has a DC path at t = 0); p1d/p2d fall 5 ns after p1/p2; 2 ns edges. Five copies:
* xref, held 0 to 3.98 us (the product's reset, with the precharge), gives the settled values for the DC paths
* (R3); xlo and xhi are the unaided R7 starts, plo and phi the precharged ones (below).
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
* every stimulus is scaled by the supply ramp (0 at t = 0, the run is uic)
Von on_r 0 pwl(0 0 0.5u 1)
Bon on 0 v = v(on_r)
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
* supply and vcm (1 kohm, 100 pF) ramped from 0 over 0.5 us; bias from three references on that supply, pd low
* through 1 kohm (R20): ib1/ib2 of xr1 to xref and xlo, of xr2 to xhi and plo, of xr3 to phi and a diode-connected
* PMOS 4/2 um (an OTA's bias input); ammeters on xlo's and plo's bias
Bavddt avddt 0 v = {vdd}*v(on)
Bcmts vcmt_s 0 v = {vdd/2}*v(on)
Rcmt vcmt_s vcmt 1k
Ccmt vcmt 0 100p
Rpdt pdt 0 1k
Xr1 avddt 0 pdt ibref iblo_r ref
Xr2 avddt 0 pdt ibhi ibplo_r ref
Xr3 avddt 0 pdt ibphi ibsp ref
XLsp ibsp ibsp avddt avddt sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vmlo iblo iblo_r 0
Vmplo ibplo ibplo_r 0
Xref avddt 0 0 ibref vcmt vcmt v vb p1 p1b p1d p1db p2 p2b p2d p2db hold orp orn int1
* R7: the CMFB started far from its operating point, as after a long sleep with the precharge not yet
* effective. Until the release at 1.49 us (in the non-overlap before the phase 2 that starts at 1.5 us) the
* copies xlo and xhi are held (hold = 1) with their clocks stopped (every switch open, so the precharge
* pre = pd OR (hold AND p1) stays off), and a bench-only path (1 kohm, switched by the stimulus frc) holds
* OTA1's CMFB node ctrl and both plates of each CMFB sampling capacitor Cs at vss (xlo) or at avdd (xhi):
* Cs holds no charge, and Cc holds the output's distance from that rail. At the release the paths open, hold
* falls and the clocks start with phase 2 (Cs first shares its charge with Cc): the precharge never acts,
* so the OTA's own CMFB must bring the output common mode back. The forcing is a bench stimulus on the nodes,
* not part of the product.
Vgo go_r 0 pwl(0 0 1.490u 0 1.492u 1)
Bgo go 0 v = v(go_r)
Bfrc frc 0 v = (1 - v(go_r))*v(on)
Bq1 q1g 0 v = v(p1)*v(go)
Bq1b q1bg 0 v = v(p1b)*v(go) + v(avddt)*(1 - v(go))
Bq1d q1dg 0 v = v(p1d)*v(go)
Bq1db q1dbg 0 v = v(p1db)*v(go) + v(avddt)*(1 - v(go))
Bq2 q2g 0 v = v(p2)*v(go)
Bq2b q2bg 0 v = v(p2b)*v(go) + v(avddt)*(1 - v(go))
Bq2d q2dg 0 v = v(p2d)*v(go)
Bq2db q2dbg 0 v = v(p2db)*v(go) + v(avddt)*(1 - v(go))
Bqh holdg 0 v = v(avddt)*(1 - v(go))
Xlo avddt 0 0 iblo vcmt vcmt v vb q1g q1bg q1dg q1dbg q2g q2bg q2dg q2dbg holdg olp oln int1
Xhi avddt 0 0 ibhi vcmt vcmt v vb q1g q1bg q1dg q1dbg q2g q2bg q2dg q2dbg holdg ohp ohn int1
Bflc xlo.xota.ctrl 0 i = v(frc)*v(xlo.xota.ctrl)/1k
Bfls1 xlo.xota.sap 0 i = v(frc)*v(xlo.xota.sap)/1k
Bfls2 xlo.xota.sbp 0 i = v(frc)*v(xlo.xota.sbp)/1k
Bfls3 xlo.xota.san 0 i = v(frc)*v(xlo.xota.san)/1k
Bfls4 xlo.xota.sbn 0 i = v(frc)*v(xlo.xota.sbn)/1k
Bfhc xhi.xota.ctrl 0 i = v(frc)*(v(xhi.xota.ctrl) - v(avddt))/1k
Bfhs1 xhi.xota.sap 0 i = v(frc)*(v(xhi.xota.sap) - v(avddt))/1k
Bfhs2 xhi.xota.sbp 0 i = v(frc)*(v(xhi.xota.sbp) - v(avddt))/1k
Bfhs3 xhi.xota.san 0 i = v(frc)*(v(xhi.xota.san) - v(avddt))/1k
Bfhs4 xhi.xota.sbn 0 i = v(frc)*(v(xhi.xota.sbn) - v(avddt))/1k
* integrator 2's input: C3 (8 x 25 fF) sampled in phase 1, left plate to vcm in phase 2 (0.6/1.2 um gates)
.subckt c3load avdd o vcm p1 p1b p1d p1db p2 p2b p2d p2db
XSin o p1d l vss_ sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=1.6u pd=1.6u
XSip o p1db l avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=2.2u pd=2.2u
XScn vcm p2d l vss_ sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=1.6u pd=1.6u
XScp vcm p2db l avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=2.2u pd=2.2u
XC3 l r c25x8
XSr1n r p1 vcm vss_ sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=1.6u pd=1.6u
XSr1p r p1b vcm avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=2.2u pd=2.2u
XSr2n r p2 vcm vss_ sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=1.6u pd=1.6u
XSr2p r p2b vcm avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=2.2u pd=2.2u
Vss_ vss_ 0 0
.ends c3load
XLrp avddt orp vcmt p1 p1b p1d p1db p2 p2b p2d p2db c3load
XLrn avddt orn vcmt p1 p1b p1d p1db p2 p2b p2d p2db c3load
XLlp avddt olp vcmt q1g q1bg q1dg q1dbg q2g q2bg q2dg q2dbg c3load
XLln avddt oln vcmt q1g q1bg q1dg q1dbg q2g q2bg q2dg q2dbg c3load
XLhp avddt ohp vcmt q1g q1bg q1dg q1dbg q2g q2bg q2dg q2dbg c3load
XLhn avddt ohn vcmt q1g q1bg q1dg q1dbg q2g q2bg q2dg q2dbg c3load
Bcmr cmr 0 v = 0.5*(v(orp)+v(orn))
Bcml cml 0 v = 0.5*(v(olp)+v(oln))
Bcmh cmh 0 v = 0.5*(v(ohp)+v(ohn))
Bcsr csr 0 v = 0.5*(v(xref.sump)+v(xref.sumn))
* R7, precharged: plo and phi are forced like xlo and xhi (ctrl and both plates of each Cs at vss or avdd, clocks
* stopped, hold high) until 0.98 us, then the paths open and the clocks start with phase 1 at 1 us while hold
* stays high for N_HOLD = 14 cycles (the precharge clamps in each phase 1, the OTA runs free with C2 shorted in
* each phase 2, as in the wake); hold falls at 14.98 us, in the non-overlap before phase 1, and data-valid is
* two cycles later, at 16.98 us.
Vgp gp_r 0 pwl(0 0 0.980u 0 0.982u 1)
Vholdp holdp_r 0 pwl(0 {vdd} 14.98u {vdd} 14.982u 0)
Bfrp frp 0 v = (1 - v(gp_r))*v(on)
Bu1 u1g 0 v = v(p1)*v(gp_r)
Bu1b u1bg 0 v = v(p1b)*v(gp_r) + v(avddt)*(1 - v(gp_r))
Bu1d u1dg 0 v = v(p1d)*v(gp_r)
Bu1db u1dbg 0 v = v(p1db)*v(gp_r) + v(avddt)*(1 - v(gp_r))
Bu2 u2g 0 v = v(p2)*v(gp_r)
Bu2b u2bg 0 v = v(p2b)*v(gp_r) + v(avddt)*(1 - v(gp_r))
Bu2d u2dg 0 v = v(p2d)*v(gp_r)
Bu2db u2dbg 0 v = v(p2db)*v(gp_r) + v(avddt)*(1 - v(gp_r))
Buh holdu 0 v = v(holdp_r)*v(on)
Xplo avddt 0 0 ibplo vcmt vcmt v vb u1g u1bg u1dg u1dbg u2g u2bg u2dg u2dbg holdu plp pln int1
Xphi avddt 0 0 ibphi vcmt vcmt v vb u1g u1bg u1dg u1dbg u2g u2bg u2dg u2dbg holdu php phn int1
Bfpc xplo.xota.ctrl 0 i = v(frp)*v(xplo.xota.ctrl)/1k
Bfps1 xplo.xota.sap 0 i = v(frp)*v(xplo.xota.sap)/1k
Bfps2 xplo.xota.sbp 0 i = v(frp)*v(xplo.xota.sbp)/1k
Bfps3 xplo.xota.san 0 i = v(frp)*v(xplo.xota.san)/1k
Bfps4 xplo.xota.sbn 0 i = v(frp)*v(xplo.xota.sbn)/1k
Bfqc xphi.xota.ctrl 0 i = v(frp)*(v(xphi.xota.ctrl) - v(avddt))/1k
Bfqs1 xphi.xota.sap 0 i = v(frp)*(v(xphi.xota.sap) - v(avddt))/1k
Bfqs2 xphi.xota.sbp 0 i = v(frp)*(v(xphi.xota.sbp) - v(avddt))/1k
Bfqs3 xphi.xota.san 0 i = v(frp)*(v(xphi.xota.san) - v(avddt))/1k
Bfqs4 xphi.xota.sbn 0 i = v(frp)*(v(xphi.xota.sbn) - v(avddt))/1k
XLpp avddt plp vcmt u1g u1bg u1dg u1dbg u2g u2bg u2dg u2dbg c3load
XLpn avddt pln vcmt u1g u1bg u1dg u1dbg u2g u2bg u2dg u2dbg c3load
XLqp avddt php vcmt u1g u1bg u1dg u1dbg u2g u2bg u2dg u2dbg c3load
XLqn avddt phn vcmt u1g u1bg u1dg u1dbg u2g u2bg u2dg u2dbg c3load
Bcmpl cmpl 0 v = 0.5*(v(plp)+v(pln))
Bcmph cmph 0 v = 0.5*(v(php)+v(phn))
.control
set num_threads=1
* Every analysis the bench runs ends after a fixed count (R15), whatever the circuit does: transients by
* `stop after` a fixed number of accepted points (at most itl4 = 10 iterations a point), DC sweeps by their 17
* points (at most itl2 = 50 iterations a point before the .op search), and no search loops on a result.
* Operating points skip the plain Newton start (noopiter): from a cold start it ran its itl1 iterations into a
* NaN at node vcm and only then fell back to gmin stepping, about 70 s a .op at ss_cold (4 to 5 minutes under
* the planted fault, so that the fault's run passed its 30 minutes); straight to gmin stepping, a .op takes 4 s
* (18 s under the fault). The gmin stepping is ngspice's adaptive one: its fixed-count form (gminsteps > 1) and
* fixed-count source stepping both failed at the first step on this deck, with and without the fault.
option method=gear reltol=1e-4 noopiter itl1=100 itl2=50 itl4=10
* ngspice's last fallback of an operating point, a transient from the cold state (optran), is deselected
* (step 0): its stops are not bounded by a count, and under the planted fault at ss_cold it ran into
* "timestep too small" in the .op of the static states, then again in every later analysis, past the 30 minutes
* (R15). The first field keeps noopiter, the next two keep the adaptive gmin and source stepping.
optran 0 1 1 0 1u 0
* ---- clocked transient to 17 us, at most 20000 accepted points (4956 to 12 us at tt with three copies)
stop after 20000
tran 10n 17u uic
delete all
let ntr = length(time)
let ttr = time[ntr-1]
echo "clocked transient: $&ntr points to $&ttr s"
if ttr < 16.99e-6
  echo "error: the clocked transient ended at $&ttr s (point limit or a stop): no figure from it is valid"
  quit
end
* end of phase 1 and of phase 2 (20 ns before the fall of p1 / p2), in hold (cycle 3) and free (cycle 7), xref
meas tran t_cm_h1 find v(cmr) at=3.44u
meas tran t_cm_h2 find v(cmr) at=3.94u
meas tran t_cm_p1 find v(cmr) at=7.44u
meas tran t_cm_p2 find v(cmr) at=7.94u
meas tran t_cs_p1 find v(csr) at=7.44u
meas tran t_cs_p2 find v(csr) at=7.94u
meas tran t_vcm find v(vcmt) at=7.94u
set t_cm_h1 = "$&t_cm_h1"
set t_cm_h2 = "$&t_cm_h2"
set t_cm_p1 = "$&t_cm_p1"
set t_cm_p2 = "$&t_cm_p2"
set t_cs_p1 = "$&t_cs_p1"
set t_cs_p2 = "$&t_cs_p2"
* CMFB charge offsets: k = V(ctrl) - vbn - (out CM - vcm) at the end of phase 1, phase 2 and hold's phase 2
let kk = v(xref.xota.ctrl) - v(xref.xota.vbn) - v(cmr) + v(vcmt)
meas tran k_p1 find kk at=7.44u
meas tran k_p2 find kk at=7.94u
meas tran k_h2 find kk at=3.94u
set k_p1 = "$&k_p1"
set k_p2 = "$&k_p2"
set k_h2 = "$&k_h2"
* R7: output CM of xlo and xhi at the end of each phase after the release at 1.49 us (1.94, 2.44, ... 11.94 us:
* 21 samples); the settling time is from the release to the phase end from which every later sample is within
* 10 mV of vcm. A start that is outside at 11.44 us or later has not settled: its figure is then the time simulated
* after the release (10.45 us, a lower bound), cmfb_*_settled = 0, and cmfb_*_end_mv gives the error left.
let trel = 1.49u
let lo_first = 1.94u
let hi_first = 1.94u
let lo_worst = 0
let hi_worst = 0
let k = 0
while k < 21
  let tk = 1.94u + k*0.5u
  meas tran cl find v(cml) at=$&tk
  meas tran ch find v(cmh) at=$&tk
  if abs(cl - t_vcm) > 0.01
    let lo_first = tk + 0.5u
  end
  if abs(ch - t_vcm) > 0.01
    let hi_first = tk + 0.5u
  end
  if abs(cl - t_vcm) > lo_worst
    let lo_worst = abs(cl - t_vcm)
  end
  if abs(ch - t_vcm) > hi_worst
    let hi_worst = abs(ch - t_vcm)
  end
  let k = k + 1
end
let cmfb_lo_settled = 1
let cmfb_hi_settled = 1
* inside only at the last sample is not shown to stay: not settled either
if lo_first > 11.5u
  let cmfb_lo_settled = 0
  let lo_first = 11.94u
end
if hi_first > 11.5u
  let cmfb_hi_settled = 0
  let hi_first = 11.94u
end
let cmfb_lo_settle_us = (lo_first - trel)*1e6
let cmfb_hi_settle_us = (hi_first - trel)*1e6
let cmfb_lo_end_mv = 1000*abs(cl - t_vcm)
let cmfb_hi_end_mv = 1000*abs(ch - t_vcm)
let cmfb_lo_max_mv = 1000*lo_worst
let cmfb_hi_max_mv = 1000*hi_worst
* the start itself: output CM and CMFB node at the release
meas tran cm_lo_rel find v(cml) at=1.49u
meas tran cm_hi_rel find v(cmh) at=1.49u
meas tran ctrl_lo_rel find v(xlo.xota.ctrl) at=1.49u
meas tran ctrl_hi_rel find v(xhi.xota.ctrl) at=1.49u
echo "cmfb_lo_settle_us = $&cmfb_lo_settle_us"
echo "cmfb_hi_settle_us = $&cmfb_hi_settle_us"
echo "cmfb_lo_settled = $&cmfb_lo_settled"
echo "cmfb_hi_settled = $&cmfb_hi_settled"
echo "cmfb_lo_end_mv = $&cmfb_lo_end_mv"
echo "cmfb_hi_end_mv = $&cmfb_hi_end_mv"
echo "cmfb_lo_max_mv = $&cmfb_lo_max_mv"
echo "cmfb_hi_max_mv = $&cmfb_hi_max_mv"

* R7, precharged: output CM error of plo and phi at hold release (14.98 us), at data-valid (16.98 us), and the
* worst of the four phase ends between them (15.44, 15.94, 16.44, 16.94 us)
meas tran pl_rel find v(cmpl) at=14.98u
meas tran ph_rel find v(cmph) at=14.98u
meas tran pl_val find v(cmpl) at=16.98u
meas tran ph_val find v(cmph) at=16.98u
let pre_lo_rel_mv = 1000*abs(pl_rel - t_vcm)
let pre_hi_rel_mv = 1000*abs(ph_rel - t_vcm)
let pre_lo_valid_mv = 1000*abs(pl_val - t_vcm)
let pre_hi_valid_mv = 1000*abs(ph_val - t_vcm)
let plw = 0
let phw = 0
let k = 0
while k < 4
  let tk = 15.44u + k*0.5u
  meas tran cpl find v(cmpl) at=$&tk
  meas tran cph find v(cmph) at=$&tk
  if abs(cpl - t_vcm) > plw
    let plw = abs(cpl - t_vcm)
  end
  if abs(cph - t_vcm) > phw
    let phw = abs(cph - t_vcm)
  end
  let k = k + 1
end
let pre_lo_max_mv = 1000*plw
let pre_hi_max_mv = 1000*phw
* against the settled copy at the same instant (xref, free since 3.98 us): what is left of the start itself at
* data-valid, apart from the CMFB's own steady-state offset at that point of the cycle
meas tran rf_val find v(cmr) at=16.98u
let pre_lo_valid_dev_mv = 1000*abs(pl_val - rf_val)
let pre_hi_valid_dev_mv = 1000*abs(ph_val - rf_val)
* the same copies in the hold's first cycle (end of its first phase 2, 1.94 us) and the starts themselves
meas tran pl_h1 find v(cmpl) at=1.94u
meas tran ph_h1 find v(cmph) at=1.94u
let pre_lo_h1_mv = 1000*abs(pl_h1 - t_vcm)
let pre_hi_h1_mv = 1000*abs(ph_h1 - t_vcm)
echo "pre_lo_rel_mv = $&pre_lo_rel_mv"
echo "pre_hi_rel_mv = $&pre_hi_rel_mv"
echo "pre_lo_valid_mv = $&pre_lo_valid_mv"
echo "pre_hi_valid_mv = $&pre_hi_valid_mv"
echo "pre_lo_max_mv = $&pre_lo_max_mv"
echo "pre_hi_max_mv = $&pre_hi_max_mv"
echo "pre_lo_valid_dev_mv = $&pre_lo_valid_dev_mv"
echo "pre_hi_valid_dev_mv = $&pre_hi_valid_dev_mv"
echo "pre_lo_h1_mv = $&pre_lo_h1_mv"
echo "pre_hi_h1_mv = $&pre_hi_h1_mv"
* the reference's current from xlo's and plo's bias input (R20): at each copy's release and settled (the end of the run)
let ibx = i(vmlo)
let ibp = i(vmplo)
meas tran ib_lo_rel find ibx at=1.49u
meas tran ib_plo_rel find ibp at=0.98u
meas tran ib_end find ibx at=16.98u
let ib_t_rel_lo_ua = ib_lo_rel*1e6
let ib_t_rel_pre_ua = ib_plo_rel*1e6
let ib_t_ua = ib_end*1e6
echo "ib_t_rel_lo_ua = $&ib_t_rel_lo_ua"
echo "ib_t_rel_pre_ua = $&ib_t_rel_pre_ua"
echo "ib_t_ua = $&ib_t_ua"

* ---- the second circuit: the static states (benches/ota1_ac_states.cir) behind this run's own header; the
* options are the circuit's, so they are set again
shell sh $ROOT/benches/ota1_ac_states.sh
source ota1_ac_states.sp
option method=gear reltol=1e-4 noopiter itl1=100 itl2=50 itl4=10
optran 0 1 1 0 1u 0

* ---- static states: DC paths from the transient, then .op; R3 check
alter vs_p1 dc = $t_cs_p1
alter vs_p2 dc = $t_cs_p2
alter vk_p1 dc = $k_p1
alter vk_p2 dc = $k_p2
alter vk_h2 dc = $k_h2
op
* a failed .op leaves an empty plot: stop here (R15) rather than repeat the search in every later analysis
let opn = 0
let opn = length(v(xp1v.cmo))
if opn < 1
  echo "error: no operating point for the static states: no gain or phase-margin figure"
  quit
end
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
let vx = v(xp1v.cmo)
set op_cm = "$&vx"
let vx = v(xp1lo.cms)
set op_lo = "$&vx"
let vx = v(xp1hi.cms)
set op_hi = "$&vx"
print v(xp1v.cmo) v(xp1v.cms) v(xp2v.cmo) v(xp2v.cms) v(xh1v.cmo) v(xh2v.cmo) v(xp1lo.cms) v(xp1hi.cms)
print v(xp1v.xo.ctrl) v(xp1v.xo.vbn) v(xp1v.xo.fp) v(xp1v.xo.sp) v(xp1v.xo.tail) v(xp1v.xo.vbnc) v(xp1v.xo.vbpc) v(xp1v.ibo)
print v(xp1lo.xo.tail) v(xp1hi.xo.tail) v(xp1hi.xo.fp)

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
set g_lo = "$&gain_cm_lo_db"
set g_mid = "$&gain_p1_db"
set g_hi = "$&gain_cm_hi_db"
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
* Time step at most 2 ns (left free it took 510 points and read 1.6 % against 0.26 % with small steps); at most
* 6000 accepted points.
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
* ---- the third circuit: the servo copies (benches/ota1_ac_swing.cir) behind this run's own header, after the
* static states' analyses (each sweep point solves only the three copies and their bias)
shell sh $ROOT/benches/ota1_ac_states.sh swing
source ota1_ac_swing.sp
option method=gear reltol=1e-4 noopiter itl1=100 itl2=50 itl4=10
optran 0 1 1 0 1u 0
alter vk_p1 dc = $k_p1

* ---- open-loop gain against output swing (servo), input CM vcm - 0.45, vcm, vcm + 0.6 V (from the .op above),
* one servo copy each (xs1, xs2, xs3). Each sweep starts at zero swing (the .op's point) and walks out to +1.6 V,
* then a second one to -1.6 V: continuation from a solved point keeps Newton on the servo's high loop gain. Two
* sweeps of 17 points each; a sweep that stops before its 17th point (no operating point) ends the swing part,
* and no swing figure is printed.
* The servo reaches its target only while the OTA has gain (its loop gain is 10 A): the sweeps run only where the
* small-signal gain at each input CM is at least 40 dB (A = 100: 99.9 % of the target); below that the swing is
* not measurable and no swing figure is printed (under the planted fault, gain near -147 dB, every point of
* each sweep fell back to an 18 s .op search, 5 minutes a sweep).
alter vs_swl dc = $op_lo
alter vs_sw dc = $op_cm
alter vs_swh dc = $op_hi
set swok = 1
if $g_lo < 40
  set swok = 0
end
if $g_mid < 40
  set swok = 0
end
if $g_hi < 40
  set swok = 0
end
if $swok = 0
  echo "note: small-signal gain $g_lo, $g_mid, $g_hi dB at the three input CMs: the swing is not measurable, no swing figure"
end
set gsw = 1000
set k3max = 0
if $swok = 1
  * the sums for the odd least-squares fit e = k1 x + k3 x^3 (x = swing per side), one set per input CM (copy),
  * over both sweeps
  set s2_1 = 0
  set s4_1 = 0
  set s6_1 = 0
  set b1_1 = 0
  set b3_1 = 0
  set s2_2 = 0
  set s4_2 = 0
  set s6_2 = 0
  set b1_2 = 0
  set b3_2 = 0
  set s2_3 = 0
  set s4_3 = 0
  set s6_3 = 0
  set b1_3 = 0
  set b3_3 = 0
  foreach dir 1.6 -1.6
    let vend = $dir
    let vstp = vend/16
    dc vtgt 0 $&vend $&vstp
    let nn = length(v(xs1.sop))
    if nn < 17
      echo "note: swing sweep to $dir V stopped after $&nn of 17 points: no swing figure"
      set swok = 0
      break
    end
    let vo = v(xs1.sop) - v(xs1.son)
    let ein = v(xs1.sip) - v(xs1.sin)
    let ainc = deriv(vo)/deriv(ein)
    let gend = db(abs(ainc[nn-1]))
    let gm = $gsw
    if gend < gm
      let gm = gend
    end
    set gsw = "$&gm"
    echo "swing, servo copy 1, $dir V end: incremental gain $&gend dB"
    let x = vo/2
    let t2 = $s2_1 + mean(x*x)*nn
    let t4 = $s4_1 + mean(x*x*x*x)*nn
    let t6 = $s6_1 + mean(x*x*x*x*x*x)*nn
    let u1 = $b1_1 + mean(ein*x)*nn
    let u3 = $b3_1 + mean(ein*x*x*x)*nn
    set s2_1 = "$&t2"
    set s4_1 = "$&t4"
    set s6_1 = "$&t6"
    set b1_1 = "$&u1"
    set b3_1 = "$&u3"
    let vo = v(xs2.sop) - v(xs2.son)
    let ein = v(xs2.sip) - v(xs2.sin)
    let ainc = deriv(vo)/deriv(ein)
    let gend = db(abs(ainc[nn-1]))
    let gm = $gsw
    if gend < gm
      let gm = gend
    end
    set gsw = "$&gm"
    echo "swing, servo copy 2, $dir V end: incremental gain $&gend dB"
    let x = vo/2
    let t2 = $s2_2 + mean(x*x)*nn
    let t4 = $s4_2 + mean(x*x*x*x)*nn
    let t6 = $s6_2 + mean(x*x*x*x*x*x)*nn
    let u1 = $b1_2 + mean(ein*x)*nn
    let u3 = $b3_2 + mean(ein*x*x*x)*nn
    set s2_2 = "$&t2"
    set s4_2 = "$&t4"
    set s6_2 = "$&t6"
    set b1_2 = "$&u1"
    set b3_2 = "$&u3"
    let vo = v(xs3.sop) - v(xs3.son)
    let ein = v(xs3.sip) - v(xs3.sin)
    let ainc = deriv(vo)/deriv(ein)
    let gend = db(abs(ainc[nn-1]))
    let gm = $gsw
    if gend < gm
      let gm = gend
    end
    set gsw = "$&gm"
    echo "swing, servo copy 3, $dir V end: incremental gain $&gend dB"
    let x = vo/2
    let t2 = $s2_3 + mean(x*x)*nn
    let t4 = $s4_3 + mean(x*x*x*x)*nn
    let t6 = $s6_3 + mean(x*x*x*x*x*x)*nn
    let u1 = $b1_3 + mean(ein*x)*nn
    let u3 = $b3_3 + mean(ein*x*x*x)*nn
    set s2_3 = "$&t2"
    set s4_3 = "$&t4"
    set s6_3 = "$&t6"
    set b1_3 = "$&u1"
    set b3_3 = "$&u3"
  end
end
if $swok = 1
  let k3 = ($s2_1*$b3_1 - $s4_1*$b1_1)/($s2_1*$s6_1 - $s4_1*$s4_1)
  let c3 = abs(k3*0.512)
  let cm3 = $k3max
  if c3 > cm3
    let cm3 = c3
  end
  set k3max = "$&cm3"
  echo "swing, servo copy 1: k3 = $&k3 V/V^3"
  let k3 = ($s2_2*$b3_2 - $s4_2*$b1_2)/($s2_2*$s6_2 - $s4_2*$s4_2)
  let c3 = abs(k3*0.512)
  let cm3 = $k3max
  if c3 > cm3
    let cm3 = c3
  end
  set k3max = "$&cm3"
  echo "swing, servo copy 2: k3 = $&k3 V/V^3"
  let k3 = ($s2_3*$b3_3 - $s4_3*$b1_3)/($s2_3*$s6_3 - $s4_3*$s4_3)
  let c3 = abs(k3*0.512)
  let cm3 = $k3max
  if c3 > cm3
    let cm3 = c3
  end
  set k3max = "$&cm3"
  echo "swing, servo copy 3: k3 = $&k3 V/V^3"
  let gain_swing_db = $gsw
  let ein_cubic_uv = $k3max*1e6
  echo "gain_swing_db = $&gain_swing_db"
  echo "ein_cubic_uv = $&ein_cubic_uv"
end


.endc
.end
