* ota1: the first integrator's OTA, fully differential folded cascode, NMOS pair, switched-capacitor CMFB
* Ports: avdd vss pd ib vcm inp inn outp outn p1 p1b p2 p2b hold
* Currents: ib 1 uA in (the reference sinks it through MPB), three 1 uA bias branches, fold sources 2 x 10 uA
*   (4 uA of the 8 uA tail through each pair half, 6 uA down each output branch) = 24 uA from avdd (the
*   budget's 20 uA plus 4 uA of its margin, for fold above tail); slew tail / 2 = 4 uA a side
* Small signal: gm1 about 100 uS (4 uA, weak inversion), GBW = gm1 / (2 pi C) about 60 MHz on phase 2's
*   0.23 pF (budget 8 MHz); the fold-node pole (MPC, about 90 uS on ~70 fF at 6 uA) sets the phase margin
* Swing (3.0 V, -40 C, ss): outputs from about 0.5 V (two NMOS Vds near 0.2 V) to AVDD - 0.55 V, vcm +/- 0.8 V
* CMFB: Cc (100 fF) from each output to ctrl; Cs (100 fF) on vcm and vbn in phase 1, across out/ctrl in phase 2;
*   steady state V(ctrl) - vbn = out CM - vcm; ctrl drives the whole output sink and the bias mirror is
*   cascoded on both sides (MPBK, MNBK), so the output CM sits within a few mV of vcm
* Precharge (R7): pre = pd OR (hold AND p1) clamps the outputs to vcm and ctrl to vbn; in each hold phase 1
*   this gives Cc and Cs their operating-point charge, vcm - vbn (the integrator is in reset then); in hold's
*   phase 2 the OTA runs free with C2 shorted
* Power-down: pd = 1 takes every bias gate to its off rail (vbn, ctrl at vss): no current, outputs clamped to
*   vcm, Cc holds vcm, Cs floats
* Fingers: ng (one device of N fingers), never m (m on the kit's sg13_hv subcircuits stops the transient)
* Devices: sg13_hv, junctions drawn as W x 0.5 um diffusion per finger (as = ad = 0.5 W, ps = pd = W + 1 um)
.subckt ota1 avdd vss pd ib vcm inp inn outp outn p1 p1b p2 p2b hold

* ---- bias from ib (1 uA in). ib is vbp, the gate of every PMOS current source.
* MPB: the diode that takes ib; unit PMOS 4/2 um (L = 2 um: output resistance for mirror accuracy). MPBK, its
* cascode (gate vbpc, the fold cascodes' density), keeps MPB at the fold sources' Vsd, so they copy ib exactly
XMPB xpb ib avdd avdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=5u pd=5u
XMPBK ib vbpc xpb avdd sg13_hv_pmos w=2u l=0.5u as=1p ad=1p ps=3u pd=3u
* three 1 uA copies of ib for the NMOS bias and the PMOS cascode bias
XMPM1 vbn ib avdd avdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=5u pd=5u
XMPM2 vbnc ib avdd avdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=5u pd=5u
* vbn: cascoded diode (wide-swing mirror reference): MNB at the same Vds as the sinks it sets
XMNBK vbn vbnc xb vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=2u pd=2u
XMNB xb vbn vss vss sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=5u pd=5u
* vbnc: weak diode (W/L = 1/8) so that vbnc = Vgs(cascode) + about 0.25 V of Vds for the sinks
XMNBC vbnc vbnc vss vss sg13_hv_nmos w=1u l=8u as=0.5p ad=0.5p ps=2u pd=2u
* vbpc: 1 uA sunk by a unit NMOS from a weak PMOS diode (1/3): vbpc = AVDD - (Vsg(cascode) + about 0.3 V),
* fold nodes about 0.3 V below AVDD, room for the top of the output swing
XMNM3 vbpc vbn vss vss sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=5u pd=5u
XMPBC vbpc vbpc avdd avdd sg13_hv_pmos w=1u l=3u as=0.5p ad=0.5p ps=2u pd=2u

* ---- input pair: 40/1 um each (4 fingers of 10 um; deep weak inversion at 4 uA: most gm per uA and the
* least Vgs, which the tail needs at the lowest input CM);
* separate instances so that each half mismatches on its own. inp pulls the fold node of outn.
* NMOS, not PMOS: the summing nodes span vcm - 0.4 to vcm + 0.6 V (R2), 1.1 to 2.1 V at 3.0 V; an hv PMOS
* needs 0.89 V of Vsg at 4 uA, -40 C (ss), 0.01 V left for its tail at 2.1 V; this pair (Vgs 0.75 V) leaves about
* 0.3 V at 1.1 V, and its fold nodes sit near AVDD - 0.3 V, far above the highest input
XMN1 fn inp tail vss sg13_hv_nmos w=40u l=1u ng=4 as=20p ad=20p ps=44u pd=44u
XMN2 fp inn tail vss sg13_hv_nmos w=40u l=1u ng=4 as=20p ad=20p ps=44u pd=44u
* tail 8 uA: 8 units of the NMOS mirror; Vds about 0.3 V at the lowest input CM (1.1 V, ss_cold)
XMNT tail vbn vss vss sg13_hv_nmos w=32u l=2u ng=8 as=16p ad=16p ps=40u pd=40u

* ---- fold sources, 10 uA each: 10 PMOS units (4/2 um) from vbp; above the 8 uA tail, so a phase-2 step that
* steers the whole tail into one fold node leaves 2 uA in that side's cascode and the fold node near its
* operating point (within a few hundred mV)
XMPF1 fp ib avdd avdd sg13_hv_pmos w=40u l=2u ng=10 as=20p ad=20p ps=50u pd=50u
XMPF2 fn ib avdd avdd sg13_hv_pmos w=40u l=2u ng=10 as=20p ad=20p ps=50u pd=50u
* PMOS cascodes, 6 uA: 12/0.5 um (2 fingers), short for a high fold-node pole (gm/C), wide for a small Vsd,sat
XMPC1 outp vbpc fp avdd sg13_hv_pmos w=12u l=0.5u ng=2 as=6p ad=6p ps=14u pd=14u
XMPC2 outn vbpc fn avdd sg13_hv_pmos w=12u l=0.5u ng=2 as=6p ad=6p ps=14u pd=14u
* NMOS cascodes, 6 uA: 6/0.5 um (six times MNBK, so the sinks see MNB's Vds)
XMNC1 outp vbnc sp vss sg13_hv_nmos w=6u l=0.5u as=3p ad=3p ps=7u pd=7u
XMNC2 outn vbnc sn vss sg13_hv_nmos w=6u l=0.5u as=3p ad=3p ps=7u pd=7u
* output sinks, 6 uA each side: 6 units on ctrl (the CMFB node, nominally at vbn); L = 2 um for output resistance
XMS1 sp ctrl vss vss sg13_hv_nmos w=24u l=2u ng=6 as=12p ad=12p ps=30u pd=30u
XMS2 sn ctrl vss vss sg13_hv_nmos w=24u l=2u ng=6 as=12p ad=12p ps=30u pd=30u

* ---- SC CMFB capacitors (cap_cmim, 1.5 fF/um2): Cc = Cs = 100 fF (8.16 um squares), large against the
* 0.45 pF of sink gates on ctrl, so that a cycle corrects a large part of a CM error
XCcp outp ctrl cap_cmim w=8.16u l=8.16u
XCcn outn ctrl cap_cmim w=8.16u l=8.16u
XCsp sap sbp cap_cmim w=8.16u l=8.16u
XCsn san sbn cap_cmim w=8.16u l=8.16u
* switches: output / vcm side (0.7 to 2.6 V) transmission gates 1/2 um (about 5 kohm worst, 0.5 ns on 100 fF);
* bias side (vbn, ctrl: 0.6 to 0.9 V) NMOS 1 um alone, gate drive above 2 V
* Cs in phase 1: to vcm and vbn
XS1ap sap p1 vcm vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=2u pd=2u
XS1aq sap p1b vcm avdd sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=3u pd=3u
XS1an san p1 vcm vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=2u pd=2u
XS1ar san p1b vcm avdd sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=3u pd=3u
XS1bp sbp p1 vbn vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=2u pd=2u
XS1bn sbn p1 vbn vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=2u pd=2u
* Cs in phase 2: across outp / ctrl and outn / ctrl
XS2ap sap p2 outp vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=2u pd=2u
XS2aq sap p2b outp avdd sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=3u pd=3u
XS2an san p2 outn vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=2u pd=2u
XS2ar san p2b outn avdd sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=3u pd=3u
* the ctrl-side switches are small (0.6/0.45 um, about 8 kohm, 1 ns on 100 fF) and carry a half-size dummy
* each (drain and source on ctrl, gate p2b), which takes back the channel charge they leave on ctrl as p2 falls
XS2bp sbp p2 ctrl vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=1.6u pd=1.6u
XS2bn sbn p2 ctrl vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=1.6u pd=1.6u
XS2dp ctrl p2b ctrl vss sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.3u pd=1.3u
XS2dn ctrl p2b ctrl vss sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.3u pd=1.3u
* precharge clamp while pre is high (R7, and pd): outputs to vcm, ctrl to vbn
XPap outp pre vcm vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=2u pd=2u
XPaq outp preb vcm avdd sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=3u pd=3u
XPan outn pre vcm vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=2u pd=2u
XPar outn preb vcm avdd sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=3u pd=3u
XPbc ctrl pre vbn vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=2u pd=2u

* ---- control logic on avdd (static CMOS, minimum gates, dynamic current only)
* pdb = NOT pd
XIpd1 pdb pd avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=1.6u pd=1.6u
XIpd2 pdb pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.3u pd=1.3u
* t = NAND(hold, p1)
XNt1 t hold avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=1.6u pd=1.6u
XNt2 t p1 avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=1.6u pd=1.6u
XNt3 t hold nt vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=1.6u pd=1.6u
XNt4 nt p1 vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=1.6u pd=1.6u
* pre = NAND(pdb, t) = pd OR (hold AND p1)
XNr1 pre pdb avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=1.6u pd=1.6u
XNr2 pre t avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=1.6u pd=1.6u
XNr3 pre pdb nr vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=1.6u pd=1.6u
XNr4 nr t vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.3p ad=0.3p ps=1.6u pd=1.6u
* preb = NOT pre
XIpr1 preb pre avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.3p ad=0.3p ps=1.6u pd=1.6u
XIpr2 preb pre vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.3u pd=1.3u

* ---- power-down: bias gates to their off rails (the outputs go to vcm through the precharge clamp)
XDbp ib pdb avdd avdd sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=2u pd=2u
XDbpc vbpc pdb avdd avdd sg13_hv_pmos w=1u l=0.4u as=0.5p ad=0.5p ps=2u pd=2u
XDbn vbn pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=2u pd=2u
XDbnc vbnc pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=2u pd=2u
XDct ctrl pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=2u pd=2u
.ends ota1
