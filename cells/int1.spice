* int1: the first integrator, OTA1 on its switched-capacitor network (the architecture, "Blocks and ports")
* Ports: avdd vss pd ib vcm vin v vb p1 p1b p1d p1db p2 p2b p2d p2db hold outp outn
* Summing nodes: sump to the OTA's inverting input, C2p to outp; sumn to the non-inverting one, C2n to outn
* Wire loads (kit cparasitic), from the planned floorplan of OTA1 + int1_sc (0.02 mm2, about 140 um x 140 um):
*   summing nodes ~60 um of Metal2 each (about 6 fF), outputs ~150 um to integrator 2 (15 fF)
.subckt int1 avdd vss pd ib vcm vin v vb p1 p1b p1d p1db p2 p2b p2d p2db hold outp outn
Xota avdd vss pd ib vcm sumn sump outp outn p1 p1b p2 p2b hold ota1
Xsc avdd vss vin vcm v vb p1 p1b p1d p1db p2 p2b p2d p2db hold sump sumn outp outn int1_sc
Xwsp sump vss cparasitic c=6f
Xwsn sumn vss cparasitic c=6f
Xwop outp vss cparasitic c=15f
Xwon outn vss cparasitic c=15f
.ends int1
