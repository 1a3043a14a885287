* model_ota2: OTA2 on the second integrator's phase-2 network, for the loop model (benches/model.py)
* Body only: benches/model.py puts the run's header and $SIGNOFF_NETLIST above it (ota2, int2_sc, ref).
* One circuit, three parts:
*   xa: OTA2 in int2_sc held in phase 2 (p2, p2d high; inputs at vcm, v = 1: C5p's left plate on AVDD, C5n's
*       on VSS), the wires of int2 (4 fF a summing node, 10 fF an output) and the comparator's input (10 fF);
*       its DC by 1e15 H from each output to its own summing node (open above a few uHz); the differential
*       test source vx in series with the non-inverting input, so v(ip) - v(sump) is the OTA's own input: AC
*       gives A(f) and GBW, .noise its input-referred density, and a charge step into the summing nodes (150 fF
*       from a 1.6 V step: 0.8 V differential output) its slew rate
*   xs: the servo copy (phase 2 levels): the inputs driven so that v(sop) - v(son) = v(tgt), swept
*       0 to +/-1.6 V at an input common mode of vcm; the input error against the output
* Bias: the reference leaf at the corner, pd low through 1 kohm; ref's ib1 to xa, ib2 to xs.
* The CMFB control node sees only capacitors in phase 2: a bench-only 1 Gohm path holds it at the CMFB's steady
* state, V(ctrl) - vbn = out CM - vcm (ota2_ac's path, with its switch-charge term k left at 0).
.option rshunt=1e14
Vavdd avdd 0 {vdd}
Vcms vcm_s 0 {vdd/2}
Rcm vcm_s vcm 1k
Ccm vcm 0 100p
Rpd pdr 0 1k
Xr1 avdd 0 pdr iba ibs ref
* phase-2 levels
Vq1 q1 0 0
Vq1b q1b 0 {vdd}
Vq2 q2 0 {vdd}
Vq2b q2b 0 0
Vqh qh 0 0
Vvv vv 0 {vdd}
Vvb vvb 0 0

* ---- xa: OTA2 in its phase-2 network
Xa avdd 0 0 iba vcm ip sump ap an q1 q1b q2 q2b qh ota2
Vx ip sumn dc 0 ac 1
Xsca avdd 0 vcm vcm vcm vv vvb q1 q1b q1 q1b q2 q2b q2 q2b qh sump sumn ap an int2_sc
Xwsp sump 0 cparasitic c=4f
Xwsn sumn 0 cparasitic c=4f
Xwop ap 0 cparasitic c=10f
Xwon an 0 cparasitic c=10f
Xcmp ap 0 cparasitic c=10f
Xcmn an 0 cparasitic c=10f
Lfp ap sump 1e15
Lfn an sumn 1e15
Rac xa.ctrl eac 1g
Bac eac 0 v = v(xa.vbn) + 0.5*(v(ap)+v(an)) - v(vcm)
* charge step (slew): 150 fF into each summing node, opposite signs
Vstp stp 0 pwl(0 0 0.3u 0 0.301u 1.6)
Bstn stn 0 v = -v(stp)
Cstp sump stp 150f
Cstn sumn stn 150f

* ---- xs: servo copy, phase 2 levels (drive limited to +/-0.3 V by tanh, servo gain 10)
Vtgt tgt 0 0
Xs avdd 0 0 ibs vcm sip sin sop son q1 q1b q2 q2b qh ota2
Xwsop sop 0 cparasitic c=20f
Xwson son 0 cparasitic c=20f
Bse se 0 v = 0.3*tanh(10*(v(tgt) - (v(sop)-v(son)))/0.3)
Bsip sip 0 v = v(vcm) + 0.5*v(se)
Bsin sin 0 v = v(vcm) - 0.5*v(se)
Rsc xs.ctrl esc 1g
Bsc esc 0 v = v(xs.vbn) + 0.5*(v(sop)+v(son)) - v(vcm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Sparse, not KLU: KLU breaks .noise (tools notes)
option sparse
option method=gear reltol=1e-4 noopiter itl1=100 itl2=50 itl4=10
optran 0 1 1 0 1u 0
op
let opn = 0
let opn = length(v(ap))
if opn < 1
  echo "error: no operating point"
  quit
end
let op_cm_a = 0.5*(v(ap)+v(an))
let op_cm_s = 0.5*(v(sop)+v(son))
echo "op_cm_a = $&op_cm_a"
echo "op_cm_s = $&op_cm_s"
* gain against swing: two sweeps from zero swing, 17 points each
dc vtgt 0 1.6 0.1
let vo = v(sop)-v(son)
let ei = v(sip)-v(sin)
wrdata swp.dat vo ei
dc vtgt 0 -1.6 -0.1
let vo = v(sop)-v(son)
let ei = v(sip)-v(sin)
wrdata swn.dat vo ei
* open-loop gain at the OTA's pins on its phase-2 network
ac dec 20 1 1g
let am = mag((v(ap)-v(an))/(v(ip)-v(sump)))
wrdata ac.dat am
* input-referred density of the OTA on its network
noise v(ap,an) vx dec 10 1 100meg
* the spectra are the plot before the integrated noise
setplot previous
wrdata noise.dat inoise_spectrum onoise_spectrum
* slew: the charge step, at most 6000 accepted points, step at most 1 ns
stop after 6000
tran 0.5n 1u 0 1n
let vd = v(ap)-v(an)
wrdata step.dat vd
echo "deck_done = 1"
.endc
.end
