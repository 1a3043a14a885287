* ota2: the second integrator's OTA, ota1's circuit scaled to 10 uA, with output compensation for its light load
* Ports: avdd vss pd ib vcm inp inn outp outn p1 p1b p2 p2b hold
* Circuit: as ota1 (folded cascode, NMOS pair, SC CMFB to vcm, outputs and ctrl clamped while pd or hold and
*   phase 1); the summing nodes stay near vcm (C3 samples a differential signal, the DAC is differential, R1),
*   so the NMOS pair costs nothing here
* Currents: ib 1 uA in through MPB, three 1 uA bias branches, fold sources 2 x 4 uA (1.5 uA of the 3 uA tail
*   through each pair half, 2.5 uA down each output branch) = 12 uA from avdd (the budget's 10 uA plus 2 uA of
*   its margin, for fold above tail)
* Load: C4 = 600 fF feedback, C3 + C5 = 275 fF at the input in phase 2, the comparator (10 fF), 10 fF of wire
* Slew: 1.5 uA on about 0.35 pF, about 4 V/us a side
* CMFB: Cc = Cs = 50 fF; steady state V(ctrl) - vbn = out CM - vcm
* Fingers: ng (one device of N fingers), never m (m on the kit's sg13_hv subcircuits stops the transient)
* Devices: sg13_hv, junctions drawn as W x 0.5 um diffusion per finger (as = ad = 0.5 W, ps = pd = W + 1 um)
.subckt ota2 avdd vss pd ib vcm inp inn outp outn p1 p1b p2 p2b hold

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

* ---- input pair: 20/1 um each (2 fingers of 10 um; weak inversion at 1.5 uA: most gm per uA, least Vgs);
* separate instances so that each half mismatches on its own. inp pulls the fold node of outn.
XMN1 fn inp tail vss sg13_hv_nmos w=20u l=1u ng=2 as=10p ad=10p ps=22u pd=22u
XMN2 fp inn tail vss sg13_hv_nmos w=20u l=1u ng=2 as=10p ad=10p ps=22u pd=22u
* tail 3 uA: 3 units of the NMOS mirror
XMNT tail vbn vss vss sg13_hv_nmos w=12u l=2u ng=3 as=6p ad=6p ps=15u pd=15u

* ---- fold sources, 4 uA each: 4 PMOS units (4/2 um) from vbp; above the 3 uA tail, so a step that steers the
* whole tail into one fold node leaves 1 uA in that side's cascode and the fold node does not collapse
XMPF1 fp ib avdd avdd sg13_hv_pmos w=16u l=2u ng=4 as=8p ad=8p ps=20u pd=20u
XMPF2 fn ib avdd avdd sg13_hv_pmos w=16u l=2u ng=4 as=8p ad=8p ps=20u pd=20u
* PMOS cascodes, 2.5 uA: 5/0.5 um (the current density of ota1's)
XMPC1 outp vbpc fp avdd sg13_hv_pmos w=5u l=0.5u as=2.5p ad=2.5p ps=6u pd=6u
XMPC2 outn vbpc fn avdd sg13_hv_pmos w=5u l=0.5u as=2.5p ad=2.5p ps=6u pd=6u
* NMOS cascodes, 2.5 uA: 2.5/0.5 um (2.5 times MNBK, so the sinks see MNB's Vds)
XMNC1 outp vbnc sp vss sg13_hv_nmos w=2.5u l=0.5u as=1.25p ad=1.25p ps=3.5u pd=3.5u
XMNC2 outn vbnc sn vss sg13_hv_nmos w=2.5u l=0.5u as=1.25p ad=1.25p ps=3.5u pd=3.5u
* output sinks, 2.5 uA each side: 10/2 um (2.5 units) on ctrl (the CMFB node, nominally at vbn)
XMS1 sp ctrl vss vss sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=11u pd=11u
XMS2 sn ctrl vss vss sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=11u pd=11u

* ---- compensation: 150 fF (10 um square, cap_cmim) from each output to vss: in phase 1 and hold the feedback
* factor is near 1 and the load only the comparator and wire; this keeps the unity-gain frequency below the
* fold-node pole there (R4)
XCop outp vss cap_cmim w=10u l=10u
XCon outn vss cap_cmim w=10u l=10u

* ---- SC CMFB capacitors (cap_cmim, 1.5 fF/um2): Cc = Cs = 50 fF (5.77 um squares), against about 0.12 pF of
* sink gates on ctrl
XCcp outp ctrl cap_cmim w=5.77u l=5.77u
XCcn outn ctrl cap_cmim w=5.77u l=5.77u
XCsp sap sbp cap_cmim w=5.77u l=5.77u
XCsn san sbn cap_cmim w=5.77u l=5.77u
* switches: output / vcm side (0.7 to 2.6 V) transmission gates 1/2 um (about 5 kohm worst, 0.25 ns on 50 fF);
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
.ends ota2
