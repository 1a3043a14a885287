* int2_sc: switches and capacitors of BISMOD's second integrator, with a differential DAC (R1)
* Ports: avdd vss inp inn vcm v vb p1 p1b p1d p1db p2 p2b p2d p2db hold sump sumn outp outn
* Phase 1: C3p's left plate on inp (integrator 1's outp, p1d), C5p's on vcm; shared right plate on vcm (p1)
* Phase 2: C3p's left plate on vcm; C5p's on AVDD if v = 1, VSS if v = 0, C5n's on the opposite rail (no
*   common-mode charge from the DAC); right plate on sump (p2); side n the same with inn and sumn
* Capacitors: C3:C4:C5 = 8:24:3 units of 25 fF a side (cap_cmim 4.03 um square, 25.0 fF at tt), one instance a
*   unit; unit 25 fF, the least the architecture allows; per cycle x2 += (8/24) x1 - 2 (3/24) v: c1 = 1/3, a2 = 1/4
* Hold: hold = 1 shorts C4p and C4n
* Devices: sg13_hv, switches at L = 0.45 um (nmos) / 0.40 um (pmos), junctions drawn as W x 0.5 um diffusion
* Switches: 0.6/1.2 um transmission gates, about 8 kohm worst (ss_cold, mid-rail)
.subckt int2_sc avdd vss inp inn vcm v vb p1 p1b p1d p1db p2 p2b p2d p2db hold sump sumn outp outn
* ==== side p: C3p 8 x 25 fF (left l3p), C5p 3 x 25 fF (left l5p), shared right plate rp
XC3p1 l3p rp cap_cmim w=4.03u l=4.03u
XC3p2 l3p rp cap_cmim w=4.03u l=4.03u
XC3p3 l3p rp cap_cmim w=4.03u l=4.03u
XC3p4 l3p rp cap_cmim w=4.03u l=4.03u
XC3p5 l3p rp cap_cmim w=4.03u l=4.03u
XC3p6 l3p rp cap_cmim w=4.03u l=4.03u
XC3p7 l3p rp cap_cmim w=4.03u l=4.03u
XC3p8 l3p rp cap_cmim w=4.03u l=4.03u
XC5p1 l5p rp cap_cmim w=4.03u l=4.03u
XC5p2 l5p rp cap_cmim w=4.03u l=4.03u
XC5p3 l5p rp cap_cmim w=4.03u l=4.03u
* C3p left plate: inp on p1d (opens after the right plate: bottom-plate sampling), vcm on p2d; sampling tau
* 2 x 8 kohm x 200 fF = 3.2 ns, 9.2 tau = 30 ns << 460 ns
XS3ipn inp p1d l3p vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XS3ipp inp p1db l3p avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XS3cpn vcm p2d l3p vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XS3cpp vcm p2db l3p avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* right plate: vcm on p1, sump on p2 (the only switches whose charge reaches the integrator); small, so their
* channel charge (about 1 fC a device, NMOS and PMOS of opposite sign) is a few mV on the 275 fF plate, common
* mode to first order, any residue shaped by integrator 1's gain in the loop; phase 2 tau 8 kohm x 275 fF =
* 2.2 ns << OTA2's closed-loop 50 ns
XSr1pn rp p1 vcm vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XSr1pp rp p1b vcm avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XSr2pn rp p2 sump vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XSr2pp rp p2b sump avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* C5p left plate: vcm on p1d; in phase 2 AVDD when v = 1, else VSS. Rail switches see full gate drive:
* 1 um PMOS / 0.6 um NMOS, about 1.5 kohm, tau 0.1 ns on 75 fF
XS5cpn vcm p1d l5p vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XS5cpp vcm p1db l5p avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XS5ap avdd gpp l5p avdd sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
XS5gp l5p gnp vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
* gpp = NAND(p2d, v), gnp = NOR(p2db, v): static gates on avdd, long-channel (0.6/2 um, NOR pull-down 0.3/2 um)
* for switch-gate edges near 1 ns, and p2db's device at each NOR's output, as in int1_sc and for its reasons
XNA1p gpp p2d avdd avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNA2p gpp v avdd avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNA3p gpp p2d nap vss sg13_hv_nmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNA4p nap v vss vss sg13_hv_nmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNO1p nop v avdd avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNO2p gnp p2db nop avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNO3p gnp p2db vss vss sg13_hv_nmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XNO4p gnp v vss vss sg13_hv_nmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* C4p: 24 x 25 fF between sump and outp
XC4p1 sump outp cap_cmim w=4.03u l=4.03u
XC4p2 sump outp cap_cmim w=4.03u l=4.03u
XC4p3 sump outp cap_cmim w=4.03u l=4.03u
XC4p4 sump outp cap_cmim w=4.03u l=4.03u
XC4p5 sump outp cap_cmim w=4.03u l=4.03u
XC4p6 sump outp cap_cmim w=4.03u l=4.03u
XC4p7 sump outp cap_cmim w=4.03u l=4.03u
XC4p8 sump outp cap_cmim w=4.03u l=4.03u
XC4p9 sump outp cap_cmim w=4.03u l=4.03u
XC4p10 sump outp cap_cmim w=4.03u l=4.03u
XC4p11 sump outp cap_cmim w=4.03u l=4.03u
XC4p12 sump outp cap_cmim w=4.03u l=4.03u
XC4p13 sump outp cap_cmim w=4.03u l=4.03u
XC4p14 sump outp cap_cmim w=4.03u l=4.03u
XC4p15 sump outp cap_cmim w=4.03u l=4.03u
XC4p16 sump outp cap_cmim w=4.03u l=4.03u
XC4p17 sump outp cap_cmim w=4.03u l=4.03u
XC4p18 sump outp cap_cmim w=4.03u l=4.03u
XC4p19 sump outp cap_cmim w=4.03u l=4.03u
XC4p20 sump outp cap_cmim w=4.03u l=4.03u
XC4p21 sump outp cap_cmim w=4.03u l=4.03u
XC4p22 sump outp cap_cmim w=4.03u l=4.03u
XC4p23 sump outp cap_cmim w=4.03u l=4.03u
XC4p24 sump outp cap_cmim w=4.03u l=4.03u
* hold switch across C4p: closed while hold = 1 (reset lasts many cycles; 8 kohm x 600 fF = 5 ns)
XHpn sump hold outp vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XHpp sump holdb outp avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* ==== side n: C3n 8 x 25 fF (left l3n), C5n 3 x 25 fF (left l5n), shared right plate rn
XC3n1 l3n rn cap_cmim w=4.03u l=4.03u
XC3n2 l3n rn cap_cmim w=4.03u l=4.03u
XC3n3 l3n rn cap_cmim w=4.03u l=4.03u
XC3n4 l3n rn cap_cmim w=4.03u l=4.03u
XC3n5 l3n rn cap_cmim w=4.03u l=4.03u
XC3n6 l3n rn cap_cmim w=4.03u l=4.03u
XC3n7 l3n rn cap_cmim w=4.03u l=4.03u
XC3n8 l3n rn cap_cmim w=4.03u l=4.03u
XC5n1 l5n rn cap_cmim w=4.03u l=4.03u
XC5n2 l5n rn cap_cmim w=4.03u l=4.03u
XC5n3 l5n rn cap_cmim w=4.03u l=4.03u
* C3n left plate: inn on p1d (opens after the right plate: bottom-plate sampling), vcm on p2d
XS3inn inn p1d l3n vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XS3inp inn p1db l3n avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XS3cnn vcm p2d l3n vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XS3cnp vcm p2db l3n avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* right plate: vcm on p1, sumn on p2 (the only switches whose charge reaches the integrator)
XSr1nn rn p1 vcm vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XSr1np rn p1b vcm avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XSr2nn rn p2 sumn vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XSr2np rn p2b sumn avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* C5n left plate: vcm on p1d; in phase 2 AVDD when v = 0 (vb = 1), else VSS. Rail switches see full gate drive:
* 1 um PMOS / 0.6 um NMOS, about 1.5 kohm, tau 0.1 ns on 75 fF
XS5cnn vcm p1d l5n vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XS5cnp vcm p1db l5n avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
XS5an avdd gpn l5n avdd sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=3u pd=3u
XS5gn l5n gnn vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
* gpn = NAND(p2d, vb), gnn = NOR(p2db, vb): as gpp, gnp
XNA1n gpn p2d avdd avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNA2n gpn vb avdd avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNA3n gpn p2d nan vss sg13_hv_nmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNA4n nan vb vss vss sg13_hv_nmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNO1n non vb avdd avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNO2n gnn p2db non avdd sg13_hv_pmos w=0.6u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XNO3n gnn p2db vss vss sg13_hv_nmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XNO4n gnn vb vss vss sg13_hv_nmos w=0.3u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* C4n: 24 x 25 fF between sumn and outn
XC4n1 sumn outn cap_cmim w=4.03u l=4.03u
XC4n2 sumn outn cap_cmim w=4.03u l=4.03u
XC4n3 sumn outn cap_cmim w=4.03u l=4.03u
XC4n4 sumn outn cap_cmim w=4.03u l=4.03u
XC4n5 sumn outn cap_cmim w=4.03u l=4.03u
XC4n6 sumn outn cap_cmim w=4.03u l=4.03u
XC4n7 sumn outn cap_cmim w=4.03u l=4.03u
XC4n8 sumn outn cap_cmim w=4.03u l=4.03u
XC4n9 sumn outn cap_cmim w=4.03u l=4.03u
XC4n10 sumn outn cap_cmim w=4.03u l=4.03u
XC4n11 sumn outn cap_cmim w=4.03u l=4.03u
XC4n12 sumn outn cap_cmim w=4.03u l=4.03u
XC4n13 sumn outn cap_cmim w=4.03u l=4.03u
XC4n14 sumn outn cap_cmim w=4.03u l=4.03u
XC4n15 sumn outn cap_cmim w=4.03u l=4.03u
XC4n16 sumn outn cap_cmim w=4.03u l=4.03u
XC4n17 sumn outn cap_cmim w=4.03u l=4.03u
XC4n18 sumn outn cap_cmim w=4.03u l=4.03u
XC4n19 sumn outn cap_cmim w=4.03u l=4.03u
XC4n20 sumn outn cap_cmim w=4.03u l=4.03u
XC4n21 sumn outn cap_cmim w=4.03u l=4.03u
XC4n22 sumn outn cap_cmim w=4.03u l=4.03u
XC4n23 sumn outn cap_cmim w=4.03u l=4.03u
XC4n24 sumn outn cap_cmim w=4.03u l=4.03u
* hold switch across C4n: closed while hold = 1 (reset lasts many cycles; 8 kohm x 600 fF = 5 ns)
XHnn sumn hold outn vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XHnp sumn holdb outn avdd sg13_hv_pmos w=1.2u l=0.4u as=0.6p ad=0.6p ps=3.4u pd=3.4u
* holdb made locally: minimum inverter on avdd
XHIp holdb hold avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XHIn holdb hold vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends int2_sc
