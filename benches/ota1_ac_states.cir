* ota1_ac's static states: OTA1 on the first integrator's network in phase 1, phase 2 and hold, for the .op, the
* AC runs and the closed-loop step. Not a deck of its own: ota1_ac's control section puts it
* behind the run's own header (the corner's models, temperature and supply, and the leaf cells) as a second
* circuit, so that the clocked transient does not carry these sixteen OTAs and the .op, AC, swing and step
* analyses do not carry the clocked copies (R17). Each OTA is biased by the reference leaf (R20): one ref a pair
* of copies, its ib1 sinking one copy's ib and its ib2 the other's (ref's two outputs are equal mirrors), pd low
* through 1 kohm (the pd shifter's output).
.option rshunt=1e14
.param vcmv = {vdd/2}
Vavdd avdd 0 {vdd}
Vcms vcm_s 0 {vdd/2}
Rcm vcm_s vcm 1k
Ccm vcm 0 100p

* ---- DC-path targets: summing-node CM for each static state and input-CM case (set from the transient)
Vs_p1 vs_p1 0 {vdd/2}
Vs_p2 vs_p2 0 {vdd/2}
Vs_lo vs_lo 0 {vdd/2-0.45}
Vs_hi vs_hi 0 {vdd/2+0.6}
* CMFB charge offsets k for phase 1, phase 2 and hold's phase 2 (set from the transient)
Vk_p1 vk_p1 0 0
Vk_p2 vk_p2 0 0
Vk_h2 vk_h2 0 0
* step for the closed-loop cross-check (10 fF into each summing node)
Vstp stp 0 pwl(0 0 1u 0 1.001u 1)
Bstn stn 0 v = -v(stp)

* ---- integrator 2's C3 array (cap_cmim units; separate instances)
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

* ---- one static state of the integrator around OTA1. ph1 = 1: phase 1 (C3 on the outputs, C1 off the summing
* nodes); ph1 = 0: phase 2 (C1 on the summing nodes). hd = 1: hold (C2 shorted by the hold gates).
* vi, ii: Tian's injections (vi = 1: voltage run; ii = 1: current run). sdc = 1: summing-node DC path.
.subckt st avdd vcm vsum stp stn vk ib params: ph1=1 hd=0 vi=0 ii=0 sdc=1
* this state's own vcm source (the product's: 1 kohm with 100 pF), buffered from the shared vcm: in phase 2
* C1n's left plate is on vcm and C1p's on a rail, so each state's differential test signal drives current into
* its vcm, which through one shared node would reach every other state's summing nodes
Bvx vxs 0 v = v(vcm)
Rvx vxs vx 1k
Cvx vx 0 100p
* bias from the reference's output ib (ammeter Vib: the bias current the .op found)
Vib ib ibo 0
Xo avdd 0 0 ibo vx sumn sump ap an q1 q1b q2 q2b qh ota1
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
* the integrator's own network: int1_sc (C1, C2, their switches, the rail select and the hold gates; extracted
* once drawn), its phase inputs held at this state's levels (p1d, p2d as p1, p2), vin at vcm, v high (C1p's
* left plate on AVDD in phase 2, C1n's on vcm); its outputs are the OTA's loaded side of the Tian probe
Vq1d q1d 0 {ph1*vdd}
Vq1db q1db 0 {(1-ph1)*vdd}
Vq2d q2d 0 {(1-ph1)*vdd}
Vq2db q2db 0 {ph1*vdd}
Vvv vv 0 {vdd}
Vvb vvb 0 0
Xsc avdd 0 vx vx vv vvb q1 q1b q1d q1db q2 q2b q2d q2db qh sump sumn bp bn int1_sc
* wires between the two leaves (int1): summing nodes and outputs
Xwsp sump 0 cparasitic c=6f
Xwsn sumn 0 cparasitic c=6f
Xwop bp 0 cparasitic c=15f
Xwon bn 0 cparasitic c=15f
* phase 1: integrator 2 samples the outputs on C3 (8 x 25 fF) through its two gates
R3ap bp l3p {ph1 ? 6e3 : 1e12}
XC3p l3p r3p c25x8
R3bp r3p vx 6k
R3an bn l3n {ph1 ? 6e3 : 1e12}
XC3n l3n r3n c25x8
R3bn r3n vx 6k
* step injection (closed-loop cross-check)
Cstp sump stp 10f
Cstn sumn stn 10f
* bench-only DC paths (1 Gohm): summing nodes to vsum with the differential output fed back; CMFB control
* node to the SC CMFB's steady-state value
Rdp sump edp {sdc ? 1e9 : 1e15}
Rdn sumn edn {sdc ? 1e9 : 1e15}
Bdp edp 0 v = v(vsum) + 0.5*(v(bp)-v(bn))
Bdn edn 0 v = v(vsum) - 0.5*(v(bp)-v(bn))
* the summing nodes' common mode is held at vsum through 1 Mohm that carries common-mode current only (each
* source follows half the summing nodes' difference, so no differential current flows and the gain and loop
* are those of the 1 Gohm paths above). Through 1 Gohm alone, the 1e-12 S that the .op's gmin stepping puts on
* each of the summing node's ten-odd nodes pulled its CM about 8 mV low until the last step; the planted
* fault's output CM moves exponentially with it (design notes), and the last step at ss_cold failed (R15)
Bcp ecp 0 v = v(vsum) + 0.5*(v(sump)-v(sumn))
Bcn ecn 0 v = v(vsum) - 0.5*(v(sump)-v(sumn))
Rcp sump ecp {sdc ? 1e6 : 1e15}
Rcn sumn ecn {sdc ? 1e6 : 1e15}
Rdc xo.ctrl ectl 1g
Bctl ectl 0 v = v(xo.vbn) + 0.5*(v(bp)+v(bn)) - v(vx) + v(vk)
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
Xr7 avdd 0 pdr ib_step ibsd ref
* ref's second output into a diode-connected PMOS 4/2 um (an OTA's bias input): the servo copies that it biased
* are in the third circuit (benches/ota1_ac_swing.cir)
XLsd ibsd ibsd avdd avdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* phase 1, phase 2, hold in phase 1 (outputs clamped: CMFB precharge), hold in phase 2 (free, C2 shorted):
* voltage and current runs
Xp1v avdd vcm vs_p1 0 0 vk_p1 ib_p1v st ph1=1 hd=0 vi=1 ii=0
Xp1i avdd vcm vs_p1 0 0 vk_p1 ib_p1i st ph1=1 hd=0 vi=0 ii=1
Xp2v avdd vcm vs_p2 0 0 vk_p2 ib_p2v st ph1=0 hd=0 vi=1 ii=0
Xp2i avdd vcm vs_p2 0 0 vk_p2 ib_p2i st ph1=0 hd=0 vi=0 ii=1
Xh1v avdd vcm vs_p1 0 0 vk_p1 ib_h1v st ph1=1 hd=1 vi=1 ii=0 sdc=0
Xh1i avdd vcm vs_p1 0 0 vk_p1 ib_h1i st ph1=1 hd=1 vi=0 ii=1 sdc=0
Xh2v avdd vcm vs_p2 0 0 vk_h2 ib_h2v st ph1=0 hd=1 vi=1 ii=0 sdc=0
Xh2i avdd vcm vs_p2 0 0 vk_h2 ib_h2i st ph1=0 hd=1 vi=0 ii=1 sdc=0
* input common mode at vcm - 0.45 and vcm + 0.6 V (R2), phase 1 and phase 2
Xp1lo avdd vcm vs_lo 0 0 vk_p1 ib_p1lo st ph1=1 hd=0 vi=1 ii=0
Xp1hi avdd vcm vs_hi 0 0 vk_p1 ib_p1hi st ph1=1 hd=0 vi=1 ii=0
Xp2lo avdd vcm vs_lo 0 0 vk_p2 ib_p2lo st ph1=0 hd=0 vi=1 ii=0
Xp2hi avdd vcm vs_hi 0 0 vk_p2 ib_p2hi st ph1=0 hd=0 vi=1 ii=0
* closed-loop step, phase 1
Xstep avdd vcm vs_p1 stp stn vk_p1 ib_step st ph1=1 hd=0 vi=0 ii=0

.end
