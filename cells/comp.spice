* comp: BISMOD's latched comparator, StrongARM latch into a NOR SR latch; q = 1 when V(inp) > V(inn)
* Ports: avdd vss inp inn p1 p2 hold q qb
* Clock: ck = NOR(p1, h); ck low (phase 1) resets o1, o2, x1, x2 to AVDD, tail off; ck high regenerates, so
*   the latch decides as p1 falls; the SR latch holds q (s = r = 0 in reset) until the next decision
* Wake: h is set when hold rises and cleared by the phase 1 after the first whole phase 2 after hold falls
*   (w1 by a phase 1 with hold low, w2 by the next phase 2, h by the next phase 1; hold resets all three);
*   while h = 1 the latch stays in reset and q = 0 (v = -1), so the first decision is on x2 = a2, never on the
*   held zero input (where the latch sits metastable) and never inside phase 2, where the rail-select gates act
*   on v; w1 starts at a phase 1 because hold falls as p2 ends, and an arm set by p2 alone could catch its tail
* Current: none static (tail off in reset; once decided each side has one device off); edges only
* Inputs: integrator 2's outputs, vcm +/- 0.4 V; offset is divided by the loop gain (the architecture, "Budgets")
* Devices: sg13_hv, junctions drawn as W x 0.5 um diffusion
.subckt comp avdd vss inp inn p1 p2 hold q qb
* --- hold's sequence: hb = not hold; three set-reset nodes, each set high by hold through a 1.2 um PMOS (gate hb)
*     and cleared by a series NMOS stack, each with a keeper. Stack order: the phase (switches each cycle) at the
*     node, the previous step's flag next, hb (static) at the rail, so no inner node jumps with the phase line.
*     Keepers: NMOS 0.6/1 um holds a node low (on h, against the latch clock's coupling), PMOS 0.3/2 um holds it
*     high; both narrower or longer than the path that flips them, the ratio not simulated on its own.
XHi hb hold vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XHip hb hold avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* w1b: low once a phase 1 has come with hold low; series NMOS 1 um (p1, hb)
XW1s w1b hb avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XW1c1 w1b p1 w1c vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XW1c2 w1c hb vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XW1i w1 w1b vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XW1ip w1 w1b avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XW1f w1b w1 vss vss sg13_hv_nmos w=0.6u l=1u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XW1fp w1b w1 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* w2b: low once a phase 2 has come after w1 (the arm); series NMOS 1 um (p2, w1, hb)
XW2s w2b hb avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XW2c1 w2b p2 w2c vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XW2c2 w2c w1 w2d vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XW2c3 w2d hb vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XW2i w2 w2b vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XW2ip w2 w2b avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XW2f w2b w2 vss vss sg13_hv_nmos w=0.6u l=1u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XW2fp w2b w2 avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* h: cleared by the phase 1 after the arm; series NMOS 1 um (p1, w2, hb)
XHs h hb avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XHc1 h p1 hc vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XHc2 hc w2 hd vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XHc3 hd hb vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XKi hn h vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XKip hn h avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XKf h hn vss vss sg13_hv_nmos w=0.6u l=1u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XKfp h hn avdd avdd sg13_hv_pmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* --- the latch's clock: ck = NOR(p1, h), driving the tail and four resets (about 15 fF); series PMOS 1/2 um,
*     NMOS 0.3/2 um: edges of a few ns, so the tail turns on over several transient steps; the comparator has
*     most of phase 2's first 10 ns to decide, so a few ns of edge cost no accuracy
*     stack order: p1 (switches every cycle) at the output, h (static through a conversion) at the rail, so the
*     stack node ck_1 already sits at AVDD when p1 falls
XC1 ck_1 h avdd avdd sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XC2 ck p1 ck_1 avdd sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XC3 ck p1 vss vss sg13_hv_nmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XC4 ck h vss vss sg13_hv_nmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* tail: clocked switch, 2 um, about twice the pair's current capability at the start of evaluation
XMt t ck vss vss sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
* input pair, separate instances (they mismatch apart); L = 0.5 um for a little less offset than minimum
XM1 x1 inp t vss sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u
XM2 x2 inn t vss sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u
* cross-coupled NMOS (1 um) and PMOS (1 um): regeneration; inp > inn pulls x1 and then o1 down
XM3 o1 o2 x1 vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XM4 o2 o1 x2 vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XM5 o1 o2 avdd avdd sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
XM6 o2 o1 avdd avdd sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
* reset PMOS on o1, o2 and on x1, x2 (no memory of the last decision), minimum size
XR1 o1 ck avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XR2 o2 ck avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XR3 x1 ck avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XR4 x2 ck avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
* o1, o2 each drive one identical inverter, so their loads are equal whatever the latch state (an SR gate
* on o1/o2 directly loads them by its state and gives the last decision a head start: hysteresis of mV).
XI1n s o1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI1p s o1 avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XI2n r o2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI2p r o2 avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
* NOR SR latch: s = 1 (o1 low, inp > inn) sets qi = 1; s = r = 0 in reset holds it; h = 1 forces qi = 0.
* qi = NOR3(r, qbi, h), qbi = NOR(s, qi); series PMOS 1.2 um, NMOS 0.3 um
XS0 qi_0 h avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XS0n qi h vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XS1 qi_1 r qi_0 avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XS2 qi qbi qi_1 avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XS3 qi r vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XS4 qi qbi vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XS5 qbi_1 s avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XS6 qbi qi qbi_1 avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XS7 qbi s vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XS8 qbi qi vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* output buffers: q = not qbi, qb = not qi; 1/2 um drive the DAC gates of int1_sc and int2_sc and the
* dout shifter (about 20 fF) in well under 1 ns
XB1n q qbi vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XB1p q qbi avdd avdd sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=5u pd=5u
XB2n qb qi vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XB2p qb qi avdd avdd sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=5u pd=5u
* --- regeneration spread over a fraction of a ns, several transient steps: 50 fF (cap_cmim 5.77 um square) on
*     o1, o2, x1 and x2, 10 fF (2.58 um square) on s and r; cost about 2.5 uW at 1 MHz, and the longer
*     integration lowers the noise
XCo1 o1 vss cap_cmim w=5.77u l=5.77u
XCo2 o2 vss cap_cmim w=5.77u l=5.77u
XCx1 x1 vss cap_cmim w=5.77u l=5.77u
XCx2 x2 vss cap_cmim w=5.77u l=5.77u
XCs s vss cap_cmim w=2.58u l=2.58u
XCr r vss cap_cmim w=2.58u l=2.58u
* 10 fF (2.58 um square) on w1b and w2b: spreads each flag's flip against its keeper over about 1 ns (gates and
*     junctions alone are about 5 fF)
XCw1 w1b vss cap_cmim w=2.58u l=2.58u
XCw2 w2b vss cap_cmim w=2.58u l=2.58u
* 20 fF (3.65 um square) on the SR latch's nodes qi and qbi: its flip and the output buffers' span several
*     transient steps; the 0.3 um NMOS pull-down takes about 2 ns, inside phase 2's first 10 ns
XCq qi vss cap_cmim w=3.65u l=3.65u
XCqb qbi vss cap_cmim w=3.65u l=3.65u
.ends comp
