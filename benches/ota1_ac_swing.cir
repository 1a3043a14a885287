* ota1_ac's third circuit: OTA1's gain against output swing, one servo copy at each input common mode. Not a deck
* of its own: ota1_ac's control section puts it behind the run's own header (benches/ota1_ac_states.sh swing) and
* loads it with `source` after the static states' analyses. With the servo copies among the static states, each
* sweep point solved all thirteen states, each with its int1_sc: on the extracted pair at ss_cold the sweeps ran
* past 30 minutes (design notes, "The first integrator drawn").
.option rshunt=1e14
Vavdd avdd 0 {vdd}
Vcms vcm_s 0 {vdd/2}
Rcm vcm_s vcm 1k
Ccm vcm 0 100p
Rpd pdr 0 1k
* targets set by the control section: each copy's summing-node CM from the states' .op, the CMFB charge offset k
* of phase 1 from the transient
Vs_sw vs_sw 0 {vdd/2}
Vk_p1 vk_p1 0 0
Vtgt tgt 0 0
* bias: the reference leaf at the corner, as in the static states; ref's first output into a diode-connected PMOS
* 4/2 um (an OTA's bias input)
Xr7 avdd 0 pdr ibsd ibs1 ref
XLsd ibsd ibsd avdd avdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- servo copies for gain against output swing, one for each input CM (vs_lo, vs_sw = the .op's phase-1 summing
* CM, vs_hi), swept together by tgt (two DC sweeps, each with one .op, in place of six: at ss_cold each sweep's
* own .op took about a minute, R17). The inputs are driven so that V(op) - V(on) = V(tgt) with a servo gain v(gk)
* of 10 (loop gain 10 A: at A = 100 the output reaches 99.9 % of the target). The gain is read from the measured
* input and output, so the servo gain does not enter it; an open servo (gk = 0) left the .op with an open-loop
* OTA, and a servo gain of 1000 left Newton without a solution at ss_cold
.subckt sv avdd vcm vsw tgt gk vk ib
Vib ib ibo 0
Xo avdd 0 0 ibo vcm sip sin sop son avdd 0 0 avdd 0 ota1
Xwsop sop 0 cparasitic c=15f
Xwson son 0 cparasitic c=15f
* the servo's drive is limited to +/-0.3 V (tanh, slope 1 at zero): a working OTA needs a few mV, so the limit
* never acts on it, and a broken OTA (gain near zero) leaves the inputs within 0.15 V of their common mode
* instead of driving them volts past the rails, where each sweep point took minutes of Newton iterations (R15)
Bse se 0 v = 0.3*tanh(v(gk)*(v(tgt) - (v(sop)-v(son)))/0.3)
Bsip sip 0 v = v(vsw) + 0.5*v(se)
Bsin sin 0 v = v(vsw) - 0.5*v(se)
Rsdc xo.ctrl esct 1g
Bsct esct 0 v = v(xo.vbn) + 0.5*(v(sop)+v(son)) - v(vcm) + v(vk)
.ends sv
Vgk gk 0 10
Vs_swl vs_swl 0 {vdd/2-0.45}
Vs_swh vs_swh 0 {vdd/2+0.6}
Xs1 avdd vcm vs_swl tgt gk vk_p1 ibs1 sv
Xs2 avdd vcm vs_sw tgt gk vk_p1 ibs2 sv
Xs3 avdd vcm vs_swh tgt gk vk_p1 ibs3 sv
Xr8 avdd 0 pdr ibs2 ibs3 ref

.end
