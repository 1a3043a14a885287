* lvldn: AVDD to dvdd (1.2 V) level shifter (BISMOD)
* Ports: avdd dvdd vss in out
* Logic: out = in at dvdd level; two hv inverters on dvdd, the first's thick gate takes the AVDD swing (with in
*   at AVDD its PMOS gate sits above its source: off, no static current)
* avdd: a port for the well ties only; nothing here draws from it
* Devices: hv junction areas as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um) a finger
.subckt lvldn avdd dvdd vss in out
* PMOS 4 um: an hv PMOS on 1.08 V at -40 C is near threshold, wide for its delay; NMOS 1 um
XP1 n1 in dvdd dvdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN1 n1 in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 out n1 dvdd dvdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2 out n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lvldn
