* int1_edges: integrator 1 (ota1 + int1_sc) on the real clock generator: C1p's right plate at the phase starts (R19).
*
* What it measures. At a phase start C1p's left plate moves from one voltage to another (phase 1: from the rail of
* the last phase 2 to vin; phase 2: from vin to the rail). If the left-plate switch closes while the right plate
* floats, the right plate r1p follows it, and where it passes a switch's threshold an off switch conducts. The
* deck integrates the channel current (the PSP model's ids, drain to source) of the off switches on r1p:
*   qs: through the summing-node switch (S2pn + S2pp) while both its halves are off (p2 below 10 % and p2b above
*       90 % of AVDD), the phase-1 start included: charge taken from or given to sump, which moves x1 (phase 1
*       holds x1 on C2);
*   qv: through the vcm switch (S1pcn + S1pcp) from the later of p1's fall below 10 % and p1b's rise above 90 % to
*       2 ns before the next clock rise: the charge that C1p's sample loses before phase 2 delivers it (what r1p
*       loses at the phase-1 start, before C1p samples again, moves nothing, and is left out);
*   (p2b is p2 through an inverter, so S2pp turns off about a gate delay after S2pn: until then phase 2's transfer
*   still runs through it, and that is not off-switch charge.)
* each per cycle, m = 1..7 after hold's release; q_sum_uv and q_vcm_uv are the largest |q| / C1 (C1 = 250 fF, so
* 2.5 aC is 10 uV, the review's budget), q_loss_uv the larger of the two. Junction currents are not in ids; charge
* that r1p sends into a junction at the phase-1 start is C1p's old charge and moves nothing. (A first version took
* the change of x1 across each phase-1 start instead; after the cycle with the large step the OTA's settling tail
* was 0.3 to 0.4 mV of x1 and hid the charge.)
* r1p_lo_v, r1p_hi_v: least and greatest v(xi1.xsc.r1p) over the whole cycles after hold's release.
*
* Sources as in the core: AVDD through 1 ohm with 2 pF, ramped over 0.1 us; clk at AVDD level, 1 MHz, 2 ns edges
* through 200 ohm (rising at 0.5 + n us), as from the clk level shifter; en (200 ohm), pd and hold (1 kohm) at AVDD
* level; vcm from AVDD / 2 through 1 kohm with 100 pF; vin = vin_frac x VDD through 1 kohm with 2 pF of pad. Bias:
* the ref leaf, ib1 to OTA1, ib2 into a diode-connected PMOS as OTA2's bias input (4/2 um, OTA2's MPB).
* Loads as in the core: x1 drives int2_sc (its C3, 8 x 25 fF a side, sampling in phase 1) besides int1's own 15 fF
* of wire; the phase lines carry int1_sc, OTA1's CMFB switches, int2_sc, the comparator, 20 fF for OTA2's CMFB
* switches (p1, p1b, p2, p2b) and the core's 30 fF of wire each, as in the clkgen bench.
* v, vb: the comparator's decision, from AVDD-level sources through 1 kohm with 20 fF of wire, changing 2 ns after
* each clock fall (the comparator decides as p1 falls, before p2d rises). The pattern is the bits of an ideal
* first-order loop at this input, its accumulator started so that the rare bit comes in cycle 1 after hold's
* release: at vin 0.02 VDD one v = 1 in 50 (x1 moves -0.81 V once, then climbs 16 mV a cycle), at 0.98 one v = 0
* in 50; at 0.5 v alternates. So x1 stays within about 0.8 V of zero. hold falls at the clock rise of 3.5 us (the
* wake-up control releases it on a rising clock edge), after three cycles held.
.include cells/int1.spice
.param vin_frac=0.02
.param th=3.5u
.param g={min(vin_frac, 1 - vin_frac)}
.param hi={vin_frac > 0.5 ? 1 : 0}
.func bit(n) {abs(hi - (floor((n + 1)*g + 1 - 1.5*g) - floor(n*g + 1 - 1.5*g)))}

Vsup avdd_s 0 pwl(0 0 0.1u {vdd})
Rsup avdd_s avdd 1
XCsup avdd 0 cparasitic c=2p
Vcms vcm_s 0 pwl(0 0 0.1u {vdd/2})
Rcm vcm_s vcm 1k
Ccm vcm 0 100p
Vins vin_s 0 pwl(0 0 0.1u {vin_frac*vdd})
Rvin vin_s vin 1k
Cvin vin 0 2p
* clock: repeating PWL (not PULSE: the fixture's note on PULSE's lost breakpoint), rising at 0.5 + n us
Vclk clk_s 0 pwl(0 0 0.25u 0 0.5u 0 0.502u {vdd} 1.0u {vdd} 1.002u 0 1.25u 0) r=0.25u
Rclk clk_s clk 200
Ven en_s 0 pwl(0 0 0.2u 0 0.202u {vdd})
Ren en_s en 200
Vpd pd_s 0 pwl(0 0 0.1u {vdd} 0.3u {vdd} 0.302u 0)
Rpd pd_s pd 1k
Vho ho_s 0 pwl(0 0 0.1u {vdd} {th} {vdd} {th+2n} 0)
Rho ho_s hold 1k
* decisions: level of cycle n (n = 0 is the first phase 2 after hold's release) from 2 ns after its clock fall
Vv v_s 0 pwl(0 0 0.1u {vdd*bit(0)}
+ {th+1.502u} {vdd*bit(0)} {th+1.504u} {vdd*bit(1)}
+ {th+2.502u} {vdd*bit(1)} {th+2.504u} {vdd*bit(2)}
+ {th+3.502u} {vdd*bit(2)} {th+3.504u} {vdd*bit(3)}
+ {th+4.502u} {vdd*bit(3)} {th+4.504u} {vdd*bit(4)}
+ {th+5.502u} {vdd*bit(4)} {th+5.504u} {vdd*bit(5)}
+ {th+6.502u} {vdd*bit(5)} {th+6.504u} {vdd*bit(6)}
+ {th+7.502u} {vdd*bit(6)} {th+7.504u} {vdd*bit(7)})
Vvb vb_s 0 pwl(0 0 0.1u {vdd*(1-bit(0))}
+ {th+1.502u} {vdd*(1-bit(0))} {th+1.504u} {vdd*(1-bit(1))}
+ {th+2.502u} {vdd*(1-bit(1))} {th+2.504u} {vdd*(1-bit(2))}
+ {th+3.502u} {vdd*(1-bit(2))} {th+3.504u} {vdd*(1-bit(3))}
+ {th+4.502u} {vdd*(1-bit(3))} {th+4.504u} {vdd*(1-bit(4))}
+ {th+5.502u} {vdd*(1-bit(4))} {th+5.504u} {vdd*(1-bit(5))}
+ {th+6.502u} {vdd*(1-bit(5))} {th+6.504u} {vdd*(1-bit(6))}
+ {th+7.502u} {vdd*(1-bit(6))} {th+7.504u} {vdd*(1-bit(7))})
Rv v_s v 1k
Rvb vb_s vb 1k
XWv v 0 cparasitic c=20f
XWvb vb 0 cparasitic c=20f

Xref avdd 0 pd ib1 ib2 ref
* OTA2's bias input: its diode-connected MPB
XMPB2 ib2 ib2 avdd avdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=5u pd=5u
Xclk avdd 0 clk en p1 p1b p1d p1db p2 p2b p2d p2db clkgen
Xi1 avdd 0 pd ib1 vcm vin v vb p1 p1b p1d p1db p2 p2b p2d p2db hold x1p x1n int1
* integrator 2's switch network as the load of x1 (its C3 samples x1p, x1n in phase 1) and of the phase lines; its
* summing nodes and outputs held near vcm through 10 kohm as by OTA2 (as in the clkgen bench), v = the loop's v
Xi2 avdd 0 x1p x1n vcm v vb p1 p1b p1d p1db p2 p2b p2d p2db hold s2p s2n o2p o2n int2_sc
Rs2p s2p vcm 10k
Rs2n s2n vcm 10k
Ro2p o2p vcm 10k
Ro2n o2n vcm 10k
* the comparator on p1 and p2 (inputs at vcm, outputs on 20 fF)
Xcmp avdd 0 vcm vcm p1 p2 hold q qb comp
XLq q 0 cparasitic c=20f
XLqb qb 0 cparasitic c=20f
* phase lines: the core's 30 fF of wire each, and 20 fF more on p1, p1b, p2, p2b for OTA2's CMFB switches
XW1 p1 0 cparasitic c=50f
XW2 p1b 0 cparasitic c=50f
XW3 p1d 0 cparasitic c=30f
XW4 p1db 0 cparasitic c=30f
XW5 p2 0 cparasitic c=50f
XW6 p2b 0 cparasitic c=50f
XW7 p2d 0 cparasitic c=30f
XW8 p2db 0 cparasitic c=30f
.csparam th={th}
.csparam c1=250f
.csparam vdd={vdd}
.control
save x1p x1n xi1.xsc.r1p p1 p2 p1b p2b
* probes
save @n.xi1.xsc.xs2pn.nsg13_hv_nmos[ids] @n.xi1.xsc.xs2pp.nsg13_hv_pmos[ids]
save @n.xi1.xsc.xs1pcn.nsg13_hv_nmos[ids] @n.xi1.xsc.xs1pcp.nsg13_hv_pmos[ids]
* end of probes
tran 1n 11.9u 0 20n
let x1 = v(x1p) - v(x1n)
let r1p = v(xi1.xsc.r1p)
* channel current from r1p (drain) to sump through the summing-node switch, and to vcm through the vcm switch
* sums
let isum = @n.xi1.xsc.xs2pn.nsg13_hv_nmos[ids] + @n.xi1.xsc.xs2pp.nsg13_hv_pmos[ids]
let ivcm = @n.xi1.xsc.xs1pcn.nsg13_hv_nmos[ids] + @n.xi1.xsc.xs1pcp.nsg13_hv_pmos[ids]
* end of sums
let vl = 0.1*vdd
let vh = 0.9*vdd
* r1p over the whole cycles after hold's release (from its clock rise)
let t0 = th - 5n
meas tran r1lo min r1p from=$&t0 to=11.8u
meas tran r1hi max r1p from=$&t0 to=11.8u
meas tran x1lo min x1 from=$&t0 to=11.8u
meas tran x1hi max x1 from=$&t0 to=11.8u
* per cycle m = 1..7 after release: qs, the charge through the summing-node switch while both halves are off (p2
* below 10 % and p2b above 90 % of AVDD: from the phase-1 start to the phase-2 start); qv, through the vcm switch
* while both halves are off in phase 2 (from p1 below 10 % and p1b above 90 % to 2 ns before the next clock rise:
* C1p's sample; the charge that r1p loses at the phase-1 start, before C1p samples again, moves nothing)
let qs = 0*vector(8)
let qv = 0*vector(8)
let m = 1
while m le 7
  let tr = th + m*1u - 2n
  let tf = th + m*1u + 0.5u - 2n
  meas tran ta1 when v(p2)=$&vl fall=1 td=$&tr
  meas tran ta2 when v(p2b)=$&vh rise=1 td=$&tr
  meas tran tb1 when v(p2)=$&vl rise=1 td=$&tr
  meas tran tb2 when v(p2b)=$&vh fall=1 td=$&tr
  meas tran tc1 when v(p1)=$&vl fall=1 td=$&tf
  meas tran tc2 when v(p1b)=$&vh rise=1 td=$&tf
  let ta = ta1
  if ta2 gt ta1
    let ta = ta2
  end
  let tb = tb1
  if tb2 lt tb1
    let tb = tb2
  end
  let tc = tc1
  if tc2 gt tc1
    let tc = tc2
  end
  let td = th + m*1u + 1u - 2n
  meas tran qa integ isum from=$&ta to=$&tb
  meas tran qb integ ivcm from=$&tc to=$&td
  let qs[m] = qa
  let qv[m] = qb
  let m = m + 1
end
let qsmax = vecmax(abs(qs))
let qvmax = vecmax(abs(qv))
let q_sum_uv = qsmax/c1*1e6
let q_vcm_uv = qvmax/c1*1e6
let q_loss_uv = (q_sum_uv + q_vcm_uv + abs(q_sum_uv - q_vcm_uv))/2
let r1p_lo_v = r1lo
let r1p_hi_v = r1hi
let x1_lo_v = x1lo
let x1_hi_v = x1hi
echo "r1p_lo_v = $&r1p_lo_v"
echo "r1p_hi_v = $&r1p_hi_v"
echo "q_loss_uv = $&q_loss_uv"
echo "q_sum_uv = $&q_sum_uv"
echo "q_vcm_uv = $&q_vcm_uv"
echo "x1_lo_v = $&x1_lo_v"
echo "x1_hi_v = $&x1_hi_v"
echo "qs per cycle (C), m = 0..7: $&qs"
echo "qv per cycle (C), m = 0..7: $&qv"
.endc
.end
