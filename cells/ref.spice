* ref: self-biased beta-multiplier current reference, start-up and power-down (BISMOD)
* Ports: avdd vss pd ib1 ib2
* pd: 1 (AVDD level) = off, both outputs and the start-up off; 0 = running
* Outputs: ib1, ib2 NMOS mirrors, each sinks 1 uA from an OTA's diode-connected PMOS (OTA1, OTA2)
* Core: NMOS beta multiplier, K = 4, rppd in the wide device's source, 0.5 uA a branch in moderate inversion
*   (I ~ 1/R^1.5 here); outputs mirror the diode device 2:1
* Constant-gm: the current rises with temperature so that the OTAs' gm holds (simulated: 0.75 uA a sink at
*   ss_cold, 0.97 ss_hot, 0.99 tt, 1.31 ff_hot; +3 % from 3.0 to 3.6 V at tt); rppd's TC about +170 ppm/K
* Supply: 2.9 uA running at tt (budget 4 uA), none for the start-up once running; starts about 0.4 us after pd
*   falls
* Devices: junction areas as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um) a finger
.subckt ref avdd vss pd ib1 ib2
* --- core: equal long devices (L = 4u) for matching and low channel-length modulation ---
XM3 vbp vbp avdd avdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* M4: PMOS mirror feeding the diode NMOS M1 (same size as M3: equal branch currents)
XM4 vbn vbp avdd avdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* M1: diode NMOS, W/L = 0.5: about 0.75 V at 0.5 uA, moderate inversion
XM1 vbn vbn vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* M2a..d: K = 4 units of M1, separate instances so that each draws its own mismatch; Vgs smaller by I*R
XM2a vbp vbn ns vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2b vbp vbn ns vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2c vbp vbn ns vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2d vbp vbn ns vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* R: rppd 0.5u wide, 16 segments of 20u (about 174 kohm at 260 ohm/sq): sets 0.5 uA
XR ns vss vss rppd w=0.5u l=20u b=15
* --- outputs: 2 units of M1 each -> 1 uA; L = 4u keeps the drain-voltage error small ---
XMO1a ib1 vbn vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO1b ib1 vbn vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO2a ib2 vbn vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO2b ib2 vbn vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- power-down: pdb = not pd (AVDD inverter, no static current); vbn to vss, vbp to avdd ---
XIP pdb pd avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIN pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPN vbn pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPP vbp pdb avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- start-up: a latch-free detector with no static current. w is held low in power-down (MWPD) and starts
*     low on an AVDD ramp (CW to vss); while w is low, y = not w is high and MS1 pulls vbp down (gated by
*     pdb, so it never fights pd). Once the core conducts, MPW (a 1:4 PMOS copy of M3, about 0.13 uA)
*     charges w to avdd, y falls and MS1 turns off. Running, w sits at avdd and y at vss: no current flows. ---
XMPW w vbp avdd avdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMWPD w pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* CW: about 13 fF; keeps w low while AVDD ramps and sets the kick length (about 0.1 us at 0.13 uA)
XCW w vss cap_cmim w=3u l=3u
XSIP y w avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSIN y w vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* MS1 with MSW in series: the kick, only while pd = 0
XMS1 vbp y nsw vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSW nsw pdb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ref
