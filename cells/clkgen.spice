* clkgen_dly: non-inverting delay for the clock generator, an RC of the kit's devices between two inverters.
* in -> small inverter -> rppd (w 0.5 um, length rl) -> cap_cmim (cw square) -> long-L inverter -> two inverters -> out
* (four inversions: non-inverting).
* The RC sets most of the delay, so it varies with rppd (+/-10 %) and cap_cmim rather than with the MOS corner.
* The receiving inverter is long and narrow (L = 2 um) to keep its crowbar current small on the slow RC edge;
* only dynamic current flows.
.subckt clkgen_dly avdd vss in out rl=50u cw=10u
XI1n a in vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XI1p a in avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XR a b vss rppd w=0.5u l={rl} b=0
XC b vss cap_cmim w={cw} l={cw}
XI2n c b vss vss sg13_hv_nmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI2p c b avdd avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XI3n d c vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI3p d c avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XI4n out d vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XI4p out d avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
.ends clkgen_dly

* clkgen: BISMOD's non-overlapping two-phase clock, with early (p1, p2) and delayed-fall (p1d, p2d) phases.
* clk high = phase 1. n1 = NOR(clkb, enb, fb2) starts phase 1, n2 = NOR(clk, enb, fb1) phase 2; fbX is pXd
* delayed by an RC (the non-overlap), so a phase can start only once the other's delayed phase has fallen and
* the RC has run out: gap = RC delay + NOR + two inverters. pXd = NAND(xX, xX delayed) rises with pX and falls
* a short RC delay after it (bottom-plate sampling). en = 0 forces n1 = n2 = 0: all phases low, complements high.
* Load per phase line: int1_sc, int2_sc and both OTAs' SC-CMFB switches, about 20 to 40 fF of gate per line,
* plus wiring; 100 fF a line is assumed. Output inverters 1.5/3 um: about 1 kohm, tau 0.1 ns on 100 fF.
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
XD1n p1 x1 vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.75p ad=0.75p ps=4u pd=4u
XD1p p1 x1 avdd avdd sg13_hv_pmos w=3u l=0.4u as=1.5p ad=1.5p ps=7u pd=7u
XB1n p1b p1 vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.75p ad=0.75p ps=4u pd=4u
XB1p p1b p1 avdd avdd sg13_hv_pmos w=3u l=0.4u as=1.5p ad=1.5p ps=7u pd=7u
* delayed fall: q1 = NAND(x1, x1d), x1d = x1 delayed about 4 ns (rppd 80 um, 60 fF)
XDL1 avdd vss x1 x1d clkgen_dly rl=80u cw=6.2u
XQ1a q1 x1 avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XQ1b q1 x1d avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XQ1c q1 x1 q1_1 vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XQ1d q1_1 x1d vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XY1n y1 q1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XY1p y1 q1 avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XE1n p1d y1 vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.75p ad=0.75p ps=4u pd=4u
XE1p p1d y1 avdd avdd sg13_hv_pmos w=3u l=0.4u as=1.5p ad=1.5p ps=7u pd=7u
XF1n p1db p1d vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.75p ad=0.75p ps=4u pd=4u
XF1p p1db p1d avdd avdd sg13_hv_pmos w=3u l=0.4u as=1.5p ad=1.5p ps=7u pd=7u
* non-overlap: fb1 = p1d delayed by the RC (rppd 360 um = 187 kohm, cap 10 um square = 150 fF)
XDF1 avdd vss p1d fb1 clkgen_dly rl=360u cw=10u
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
XD2n p2 x2 vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.75p ad=0.75p ps=4u pd=4u
XD2p p2 x2 avdd avdd sg13_hv_pmos w=3u l=0.4u as=1.5p ad=1.5p ps=7u pd=7u
XB2n p2b p2 vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.75p ad=0.75p ps=4u pd=4u
XB2p p2b p2 avdd avdd sg13_hv_pmos w=3u l=0.4u as=1.5p ad=1.5p ps=7u pd=7u
* delayed fall: q2 = NAND(x2, x2d), x2d = x2 delayed about 4 ns (rppd 80 um, 60 fF)
XDL2 avdd vss x2 x2d clkgen_dly rl=80u cw=6.2u
XQ2a q2 x2 avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XQ2b q2 x2d avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XQ2c q2 x2 q2_1 vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XQ2d q2_1 x2d vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XY2n y2 q2 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XY2p y2 q2 avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XE2n p2d y2 vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.75p ad=0.75p ps=4u pd=4u
XE2p p2d y2 avdd avdd sg13_hv_pmos w=3u l=0.4u as=1.5p ad=1.5p ps=7u pd=7u
XF2n p2db p2d vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.75p ad=0.75p ps=4u pd=4u
XF2p p2db p2d avdd avdd sg13_hv_pmos w=3u l=0.4u as=1.5p ad=1.5p ps=7u pd=7u
* non-overlap: fb2 = p2d delayed by the RC (rppd 360 um = 187 kohm, cap 10 um square = 150 fF)
XDF2 avdd vss p2d fb2 clkgen_dly rl=360u cw=10u
.ends clkgen
