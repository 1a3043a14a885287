* int1_sc: switches and capacitors of BISMOD's first integrator (ratiometric pseudo-differential)
* Ports: avdd vss vin vcm v vb p1 p1b p1d p1db p2 p2b p2d p2db hold sump sumn outp outn
* Phase 1: C1p's left plate on vin (p1d), right plate on vcm (p1)
* Phase 2: C1p's left plate on AVDD if v = 1, VSS if v = 0 (p2d), right plate on sump (p2)
* C1n: the same switch set with its left plate on vcm in both phases (C1p's parasitics and switch charge), right
*   plate on vcm (p1) and sumn (p2)
* Capacitors: C1 = 2 x 125 fF, C2 = 8 x 125 fF a side; one capacitor for input and feedback, so b1 = a1 = C1/C2
*   = 1/4 exactly; per cycle V(outp) - V(outn) moves by (C1/C2)(vin - Vrail)
* Hold: hold = 1 shorts C2p and C2n (integrator reset)
* Devices: sg13_hv, switches at L = 0.45 um (nmos) / 0.40 um (pmos), junctions drawn as W x 0.5 um diffusion
* Switches: a 1/2 um transmission gate is 3.6 kohm at tt, 4.9 kohm at ss_cold (worst, mid-rail)
.subckt int1_sc avdd vss vin vcm v vb p1 p1b p1d p1db p2 p2b p2d p2db hold sump sumn outp outn

* ---- C1p: 2 x 125 fF units (9.1 um square, 125.7 fF at tt), separate instances for independent mismatch
XC1pa l1p r1p cap_cmim w=9.1u l=9.1u
XC1pb l1p r1p cap_cmim w=9.1u l=9.1u
* left plate to vin in phase 1 (p1d: opens after the right plate, bottom-plate sampling); rail-to-rail input,
* so a full transmission gate, 1/2 um: 4.9 kohm worst at mid-rail at ss_cold; two in series with 250 fF,
* tau 2.5 ns, 9.2 tau (1e-4) = 23 ns << 460 ns
XSvpn vin p1d l1p vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XSvpp vin p1db l1p avdd sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=5u pd=5u
* left plate to the rail in phase 2: a PMOS to AVDD (v = 1) and an NMOS to VSS (v = 0); each sees the full
* gate drive (3.0 V at least), 1 um PMOS / 0.6 um NMOS are near 1.5 kohm
XSrp avdd gpp l1p avdd sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
XSrn l1p gnp vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
* right plate to vcm in phase 1 and to sump in phase 2; 1/2 um gates, 4.9 kohm worst at vcm (ss_cold); phase 2
* tau about 1.5 ns << the OTA's closed-loop 25 ns (8 MHz GBW, feedback factor 0.8); channel charge about 2 fC
* a device, opposite signs (NMOS / PMOS), the same on C1n's side, so only its mismatch is differential
XS1pcn r1p p1 vcm vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XS1pcp r1p p1b vcm avdd sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=5u pd=5u
XS2pn r1p p2 sump vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XS2pp r1p p2b sump avdd sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=5u pd=5u

* ---- rail-select logic on avdd, one static CMOS gate a rail switch, dynamic current only
*      0.6/2 um (NOR pull-down 0.3/2 um): switch-gate edges near 1 ns, so a left plate moves to its rail over
*      several transient steps, not inside the step that holds p2d's rise
*      p2db's device at each NOR's output (p2db arrives last, v is settled): the inner node sits at AVDD as
*      phase 2 starts
*      turn-off about 1 ns after p2d falls, ten line stages before p1d rises; load on v, vb about 20 fF of gate
*      each (hand estimate)
* gpp = NAND(p2d, v): low (PMOS to AVDD on) in phase 2 when v = 1
XNA1p gpp p2d avdd avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNA2p gpp v avdd avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNA3n gpp p2d na_p vss sg13_hv_nmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNA4n na_p v vss vss sg13_hv_nmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
* gnp = NOR(p2db, v) = p2d AND vb: high (NMOS to VSS on) in phase 2 when v = 0
XNO1p no_p v avdd avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNO2p gnp p2db no_p avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNO3n gnp p2db vss vss sg13_hv_nmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XNO4n gnp v vss vss sg13_hv_nmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ---- C1n: 2 x 125 fF, left plate at vcm in both phases through C1p's switch set (mirror)
XC1na l1n r1n cap_cmim w=9.1u l=9.1u
XC1nb l1n r1n cap_cmim w=9.1u l=9.1u
XSvnn vcm p1d l1n vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XSvnp vcm p1db l1n avdd sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=5u pd=5u
* phase-2 left-plate switches as on C1p, but both to vcm; their gates come from vb, so v and vb carry the
* same load (the comparator's SR latch sees balanced outputs)
XSrnp vcm gpn l1n avdd sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
XSrnn l1n gnn vcm vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XS1ncn r1n p1 vcm vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XS1ncp r1n p1b vcm avdd sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=5u pd=5u
XS2nn r1n p2 sumn vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
XS2np r1n p2b sumn avdd sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=5u pd=5u
* gpn = NAND(p2d, vb), gnn = NOR(p2db, vb): the mirror logic
XNB1p gpn p2d avdd avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNB2p gpn vb avdd avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNB3n gpn p2d nb_n vss sg13_hv_nmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNB4n nb_n vb vss vss sg13_hv_nmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNC1p nc_p vb avdd avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNC2p gnn p2db nc_p avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNC3n gnn p2db vss vss sg13_hv_nmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XNC4n gnn vb vss vss sg13_hv_nmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* ---- C2p, C2n: 8 x 125 fF each, separate units (C1/C2 = 2/8 = 1/4)
XC2p1 sump outp cap_cmim w=9.1u l=9.1u
XC2p2 sump outp cap_cmim w=9.1u l=9.1u
XC2p3 sump outp cap_cmim w=9.1u l=9.1u
XC2p4 sump outp cap_cmim w=9.1u l=9.1u
XC2p5 sump outp cap_cmim w=9.1u l=9.1u
XC2p6 sump outp cap_cmim w=9.1u l=9.1u
XC2p7 sump outp cap_cmim w=9.1u l=9.1u
XC2p8 sump outp cap_cmim w=9.1u l=9.1u
XC2n1 sumn outn cap_cmim w=9.1u l=9.1u
XC2n2 sumn outn cap_cmim w=9.1u l=9.1u
XC2n3 sumn outn cap_cmim w=9.1u l=9.1u
XC2n4 sumn outn cap_cmim w=9.1u l=9.1u
XC2n5 sumn outn cap_cmim w=9.1u l=9.1u
XC2n6 sumn outn cap_cmim w=9.1u l=9.1u
XC2n7 sumn outn cap_cmim w=9.1u l=9.1u
XC2n8 sumn outn cap_cmim w=9.1u l=9.1u

* ---- hold: transmission gates across C2p and C2n, closed while hold = 1. The reset lasts many cycles, so
* 0.6/1.2 um (about 8 kohm, tau 8 ns on 1 pF) is ample; small keeps the charge dumped at release small.
XHpn sump hold outp vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XHpp sump holdb outp avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XHnn sumn hold outn vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XHnp sumn holdb outn avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* holdb made locally: minimum inverter on avdd
XHIp holdb hold avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XHIn holdb hold vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends int1_sc
