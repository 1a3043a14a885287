* clkgen_dly: non-inverting delay for the clock generator: a weak inverter charging a cap_cmim, then three
* inverters (four inversions: non-inverting).
* in -> weak inverter (NMOS w 1 um length lnn, PMOS w 1 um length lpp) -> cap_cmim (cw square) -> long-L
* inverter -> two inverters -> out. The long NMOS sets the delay of a rising input, the long PMOS that of a
* falling one, so each use makes only the edge it needs slow. No resistor: an rppd here (the first cut) stopped
* the whole-loop transient with "timestep too small" as its slow edge crossed the next gate's threshold, which
* the same delay with MOS devices does not (design notes). The receiving inverter is long (L = 2 um) to keep
* its crowbar current small on the slow edge; only dynamic current flows. Devices are 1 um wide or more: with
* 0.3 um devices in this cell the whole loop still stopped with "timestep too small" at the slow edge.
.subckt clkgen_dly avdd vss in out lnn=1.5u lpp=1.3u cw=7.1u
XI1n b in vss vss sg13_hv_nmos w=1u l={lnn} as=0.5p ad=0.5p ps=3u pd=3u
XI1p b in avdd avdd sg13_hv_pmos w=1u l={lpp} as=0.5p ad=0.5p ps=3u pd=3u
XC b vss cap_cmim w={cw} l={cw}
XI2n c b vss vss sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XI2p c b avdd avdd sg13_hv_pmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
XI3n d c vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XI3p d c avdd avdd sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=5u pd=5u
XI4n out d vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XI4p out d avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
.ends clkgen_dly

* clkgen: BISMOD's non-overlapping two-phase clock, with early (p1, p2) and delayed-fall (p1d, p2d) phases.
* clk high = phase 1. n1 = NOR(clkb, enb, fb2) starts phase 1, n2 = NOR(clk, enb, fb1) phase 2; fbX is pXd
* delayed (the non-overlap), so a phase can start only once the other's delayed phase has fallen and the delay
* has run out: gap = delay + NOR + two inverters. pXd = NAND(xX, xX delayed) rises with pX and falls a short
* delay after it (bottom-plate sampling). en = 0 forces n1 = n2 = 0: all phases low, complements high.
* Load per phase line: int1_sc, int2_sc, the comparator (p1b) and both OTAs' SC-CMFB switches, about 20 to 40 fF
* of gate per line, plus 30 fF of wire. Output inverters 0.6/1.2 um: about 3 kohm, edges near 1 ns on 100 fF,
* slow against the 13 ns gap and the 480 ns phase. The first cut's 1.5/3 um drivers gave 0.2 ns edges, and
* the whole-loop transient stopped with "timestep too small" at them (design notes).
* The non-overlap delay (a 1/8.3 um PMOS charging 75 fF, then the receiving gates): 19 ns of gap at tt (18 to 29
* ns over the corners, clkgen bench),
* enough for the comparator's decision (about 1 ns) to reach the rail-select gates before p2d rises, and short,
* since the phases lose twice the gap a cycle (the first cut's 150 fF gave 22 ns and 4.7 uA at tt).
* Only dynamic current; all gates static CMOS on avdd.
* Ports: avdd vss clk en p1 p1b p1d p1db p2 p2b p2d p2db
.subckt clkgen avdd vss clk en p1 p1b p1d p1db p2 p2b p2d p2db
* input inverters (clk comes from a level shifter at AVDD level)
XIcn clkb clk vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XIcp clkb clk avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XIen enb en vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XIep enb en avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* ---- phase 1: n1 = NOR3(clkb, enb, fb2); three series PMOS 1.8 um so it rises about as fast as it falls
XN1a n1_1 clkb avdd avdd sg13_hv_pmos w=1.8u l=0.4u as=0.9p ad=0.9p ps=4.6u pd=4.6u
XN1b n1_2 enb n1_1 avdd sg13_hv_pmos w=1.8u l=0.4u as=0.9p ad=0.9p ps=4.6u pd=4.6u
XN1c n1 fb2 n1_2 avdd sg13_hv_pmos w=1.8u l=0.4u as=0.9p ad=0.9p ps=4.6u pd=4.6u
XN1d n1 clkb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XN1e n1 enb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XN1f n1 fb2 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
* x1 = not n1; p1 = not x1 (line driver); p1b = not p1 (line driver)
XX1n x1 n1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XX1p x1 n1 avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XD1n p1 x1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XD1p p1 x1 avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XB1n p1b p1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XB1p p1b p1 avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* delayed fall: q1 = NAND(x1, x1d), x1d = x1 delayed about 4 ns on its rising edge (NMOS 1/6.6 um into 58 fF)
XDL1 avdd vss x1 x1d clkgen_dly lnn=6.6u lpp=1.3u cw=6.2u
XQ1a q1 x1 avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XQ1b q1 x1d avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XQ1c q1 x1 q1_1 vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XQ1d q1_1 x1d vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XY1n y1 q1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XY1p y1 q1 avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XE1n p1d y1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XE1p p1d y1 avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XF1n p1db p1d vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XF1p p1db p1d avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* non-overlap: fb1 = p1d delayed on its falling edge (PMOS 1/8.3 um into 75 fF: 19 ns of gap at tt)
XDF1 avdd vss p1d fb1 clkgen_dly lnn=1.5u lpp=8.3u cw=7.1u
* ---- phase 2: n2 = NOR3(clk, enb, fb1); three series PMOS 1.8 um so it rises about as fast as it falls
XN2a n2_1 clk avdd avdd sg13_hv_pmos w=1.8u l=0.4u as=0.9p ad=0.9p ps=4.6u pd=4.6u
XN2b n2_2 enb n2_1 avdd sg13_hv_pmos w=1.8u l=0.4u as=0.9p ad=0.9p ps=4.6u pd=4.6u
XN2c n2 fb1 n2_2 avdd sg13_hv_pmos w=1.8u l=0.4u as=0.9p ad=0.9p ps=4.6u pd=4.6u
XN2d n2 clk vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XN2e n2 enb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XN2f n2 fb1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
* x2 = not n2; p2 = not x2 (line driver); p2b = not p2 (line driver)
XX2n x2 n2 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XX2p x2 n2 avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XD2n p2 x2 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XD2p p2 x2 avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XB2n p2b p2 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XB2p p2b p2 avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* delayed fall: q2 = NAND(x2, x2d), x2d = x2 delayed about 4 ns on its rising edge (NMOS 1/6.6 um into 58 fF)
XDL2 avdd vss x2 x2d clkgen_dly lnn=6.6u lpp=1.3u cw=6.2u
XQ2a q2 x2 avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XQ2b q2 x2d avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XQ2c q2 x2 q2_1 vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XQ2d q2_1 x2d vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XY2n y2 q2 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XY2p y2 q2 avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XE2n p2d y2 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XE2p p2d y2 avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XF2n p2db p2d vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XF2p p2db p2d avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* non-overlap: fb2 = p2d delayed on its falling edge (PMOS 1/8.3 um into 75 fF: 19 ns of gap at tt)
XDF2 avdd vss p2d fb2 clkgen_dly lnn=1.5u lpp=8.3u cw=7.1u
.ends clkgen
