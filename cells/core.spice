* core: BISMOD's analog part: reference, two integrators, comparator and clock generator, all on avdd
* Ports: avdd vss vcm vin aclk aen pd hold v vb
* Controls (AVDD level): aclk the gated clock; aen = 1 phases run; pd = 1 bias off; hold = 1 integrators held
* Decision: v/vb, the comparator's (1 = +1: x2 > 0)
* Wire loads (kit cparasitic): each clock phase runs to both integrators, both OTAs' CMFB and the comparator,
*   about 300 um of Metal2 (30 fF); the decision v/vb about 200 um (20 fF); vin and vcm about 100 um (10 fF)
.subckt core avdd vss vcm vin aclk aen pd hold v vb
Xref avdd vss pd ib1 ib2 ref
Xclk avdd vss aclk aen p1 p1b p1d p1db p2 p2b p2d p2db clkgen
Xi1 avdd vss pd ib1 vcm vin v vb p1 p1b p1d p1db p2 p2b p2d p2db hold x1p x1n int1
Xi2 avdd vss pd ib2 vcm x1p x1n v vb p1 p1b p1d p1db p2 p2b p2d p2db hold x2p x2n int2
* comparator: resets in phase 1, decides as p1 falls (x2 still); after hold, v = 0 until its first decision,
* on x2 = a2
Xcmp avdd vss x2p x2n p1 p2 hold v vb comp
Xwp1 p1 vss cparasitic c=30f
Xwp1b p1b vss cparasitic c=30f
Xwp1d p1d vss cparasitic c=30f
Xwp1db p1db vss cparasitic c=30f
Xwp2 p2 vss cparasitic c=30f
Xwp2b p2b vss cparasitic c=30f
Xwp2d p2d vss cparasitic c=30f
Xwp2db p2db vss cparasitic c=30f
Xwv v vss cparasitic c=20f
Xwvb vb vss cparasitic c=20f
Xwvin vin vss cparasitic c=10f
Xwvcm vcm vss cparasitic c=10f
.ends core
