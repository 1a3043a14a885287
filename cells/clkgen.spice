* clkgen: BISMOD's two-phase non-overlapping clock, early (p1, p2) and delayed (p1d, p2d) phases
* Ports: avdd vss clk en p1 p1b p1d p1db p2 p2b p2d p2db
* Phases: clk high = phase 1; en = 0 holds every phase low and its complement high
* Line: N = 12 equal inverters, taps ck (K = 2), ca (A = 8), cd (N = 12), all in phase with clk
*   p1  = clk  . ca . en        p1d = ck . cd . en
*   p2  = !clk . !ca . en       p2d = !ck . !cd . en
* Edges: the ending early phase falls at once, its delayed phase K stages later (bottom-plate lag); the starting
*   early phase rises after A stages (non-overlap A - K = 6), its delayed phase after N (right plates close
*   N - A = 4 stages before left plates, so C1's right plate never floats while its left plate moves, R19)
* Load: a phase line drives int1_sc, int2_sc, the comparator (p1, p2) and both OTAs' CMFB switches, about 20 to
*   40 fF of gate, plus 30 fF of wire
* Current: dynamic only, static CMOS on avdd
* Devices: sg13_hv, as = ad = W x 0.5 um, ps = pd = 2 (W + 0.5 um)
.subckt clkgen_inv avdd vss a y lsn=1.5u lsp=1.5u
* one stage of the delay line: 0.6/lsn NMOS, 1.2/lsp PMOS (the PMOS twice as wide for about equal edges)
XN y a vss vss sg13_hv_nmos w=0.6u l={lsn} as=0.3p ad=0.3p ps=2.2u pd=2.2u
XP y a avdd avdd sg13_hv_pmos w=1.2u l={lsp} as=0.6p ad=0.6p ps=3.4u pd=3.4u
.ends clkgen_inv

.subckt clkgen avdd vss clk en p1 p1b p1d p1db p2 p2b p2d p2db
* line stage L = 3 um: about 1.3 to 2 ns a stage over the corners, edges of the same order, so no gate sees a
* slow ramp at its input
.param lst=3u
* enb for phase 2's NOR gates
XIen enb en vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XIep enb en avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* ---- the delay line: N = 12 stages, taps ck after K = 2, ca after A = 8, cd at the end
XL1 avdd vss clk d1 clkgen_inv lsn={lst} lsp={lst}
XL2 avdd vss d1 ck clkgen_inv lsn={lst} lsp={lst}
XL3 avdd vss ck d3 clkgen_inv lsn={lst} lsp={lst}
XL4 avdd vss d3 d4 clkgen_inv lsn={lst} lsp={lst}
XL5 avdd vss d4 d5 clkgen_inv lsn={lst} lsp={lst}
XL6 avdd vss d5 d6 clkgen_inv lsn={lst} lsp={lst}
XL7 avdd vss d6 d7 clkgen_inv lsn={lst} lsp={lst}
XL8 avdd vss d7 ca clkgen_inv lsn={lst} lsp={lst}
XL9 avdd vss ca d9 clkgen_inv lsn={lst} lsp={lst}
XL10 avdd vss d9 d10 clkgen_inv lsn={lst} lsp={lst}
XL11 avdd vss d10 d11 clkgen_inv lsn={lst} lsp={lst}
XL12 avdd vss d11 cd clkgen_inv lsn={lst} lsp={lst}
* ---- phase 1: p1b = NAND3(clk, ca, en) drives the p1b line itself; p1 = not p1b
*      series NMOS 1.8 um: the NAND falls about as fast as one 1.2 um PMOS pulls it up
*      stack order in all four gates: the last-arriving input (ca or cd, a tap) at the output, en at the rail,
*      so the inner nodes already sit at the rail when the tap switches the line
XA1a p1b clk avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XA1b p1b ca avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XA1c p1b en avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XA1d p1b ca a1_1 vss sg13_hv_nmos w=1.8u l=0.45u as=0.9p ad=0.9p ps=4.6u pd=4.6u
XA1e a1_1 clk a1_2 vss sg13_hv_nmos w=1.8u l=0.45u as=0.9p ad=0.9p ps=4.6u pd=4.6u
XA1f a1_2 en vss vss sg13_hv_nmos w=1.8u l=0.45u as=0.9p ad=0.9p ps=4.6u pd=4.6u
* p1 = not p1b; line driver 0.6/1.2 um: about 3 kohm, edges near 1 ns on the line's 100 fF (no stronger: the
* switches' edges must span several transient steps)
XD1n p1 p1b vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XD1p p1 p1b avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* p1db = NAND3(ck, cd, en), p1d = not p1db: as p1, from the tap
XB1a p1db ck avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XB1b p1db cd avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XB1c p1db en avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XB1d p1db cd b1_1 vss sg13_hv_nmos w=1.8u l=0.45u as=0.9p ad=0.9p ps=4.6u pd=4.6u
XB1e b1_1 ck b1_2 vss sg13_hv_nmos w=1.8u l=0.45u as=0.9p ad=0.9p ps=4.6u pd=4.6u
XB1f b1_2 en vss vss sg13_hv_nmos w=1.8u l=0.45u as=0.9p ad=0.9p ps=4.6u pd=4.6u
XE1n p1d p1db vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XE1p p1d p1db avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* ---- phase 2: p2 = NOR3(clk, ca, enb) drives the p2 line itself; p2b = not p2
*      three series PMOS 3.6 um so that the NOR rises about as fast as its 0.6 um NMOS pull it down
XC2a c2_1 enb avdd avdd sg13_hv_pmos w=3.6u l=0.4u as=1.8p ad=1.8p ps=8.2u pd=8.2u
XC2b c2_2 clk c2_1 avdd sg13_hv_pmos w=3.6u l=0.4u as=1.8p ad=1.8p ps=8.2u pd=8.2u
XC2c p2 ca c2_2 avdd sg13_hv_pmos w=3.6u l=0.4u as=1.8p ad=1.8p ps=8.2u pd=8.2u
XC2d p2 clk vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XC2e p2 ca vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XC2f p2 enb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XD2n p2b p2 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XD2p p2b p2 avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* p2d = NOR3(ck, cd, enb), p2db = not p2d: as p2, from the tap
XF2a f2_1 enb avdd avdd sg13_hv_pmos w=3.6u l=0.4u as=1.8p ad=1.8p ps=8.2u pd=8.2u
XF2b f2_2 ck f2_1 avdd sg13_hv_pmos w=3.6u l=0.4u as=1.8p ad=1.8p ps=8.2u pd=8.2u
XF2c p2d cd f2_2 avdd sg13_hv_pmos w=3.6u l=0.4u as=1.8p ad=1.8p ps=8.2u pd=8.2u
XF2d p2d ck vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XF2e p2d cd vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XF2f p2d enb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XG2n p2db p2d vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XG2p p2db p2d avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
.ends clkgen
