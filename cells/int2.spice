* int2: the second integrator, OTA2 on its switched-capacitor network with the differential DAC (R1)
* Ports: avdd vss pd ib vcm inp inn v vb p1 p1b p1d p1db p2 p2b p2d p2db hold outp outn
* Inputs: inp/inn, the first integrator's outputs
* Wire loads (kit cparasitic): summing nodes ~40 um (4 fF), outputs ~100 um to the comparator (10 fF)
.subckt int2 avdd vss pd ib vcm inp inn v vb p1 p1b p1d p1db p2 p2b p2d p2db hold outp outn
Xota avdd vss pd ib vcm sumn sump outp outn p1 p1b p2 p2b hold ota2
Xsc avdd vss inp inn vcm v vb p1 p1b p1d p1db p2 p2b p2d p2db hold sump sumn outp outn int2_sc
Xwsp sump vss cparasitic c=4f
Xwsn sumn vss cparasitic c=4f
Xwop outp vss cparasitic c=10f
Xwon outn vss cparasitic c=10f
.ends int2
