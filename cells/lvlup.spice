* lvlup: dvdd (1.2 V) to AVDD level shifter, no static current (BISMOD)
* Ports: avdd dvdd vss in out outb
*   out = in at AVDD level, outb = not in. With dvdd absent (in = inb = 0) the latch powers up with
*   q = 1: out = 1, outb = 0, the sleep state of every control signal (R8).
* Topology: inb from an sg13_lv inverter on dvdd (the kit's inv_1 devices; an hv PMOS barely turns on
* at 1.08 V and -40 C); two hv NMOS pull-downs driven by in and inb; a cross-coupled hv latch (PMOS, long
* and narrow PMOS) so that 1.08 V on the NMOS gate overcomes 3.6 V on the PMOS gate at ss -40 C (R8);
* AVDD inverters buffer both latch nodes onto out and outb.
* Power-up asymmetry (sets q = 1 when neither NMOS conducts): MP2 (pulls q up) is twice MP1, MK1 (holds
* qb low) twice MK2, and q is coupled to avdd and qb to vss by cap_cmim; MN2 is widened to keep the in = 0 flip as strong as in = 1.
* hv junction areas: as=ad=W*0.34u, ps=pd=2*(W+0.34u) a finger.
.subckt lvlup avdd dvdd vss in out outb
* --- inb on dvdd (same devices as sg13g2_inv_1) ---
XNI inb in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XPI inb in dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
* --- pull-downs: W = 3u, L = 0.45u: about 110 uA at Vgs = 1.08 V, ss -40 C ---
XMN1 qb in vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN2 q inb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- latch: L = 2u; MP2 0.6u (about 35 uA at 3.6 V, ss -40 C), MP1 0.3u: 3:1 or more below the NMOS ---
XMP1 qb q avdd avdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 q qb avdd avdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* --- NMOS keepers complete the latch, so that the losing node is held at vss (no floating buffer input,
*     no crowbar current) when neither pull-down conducts; weak (L = 2u), they never fight a pull-down.
*     MK1 (holds qb low) is the stronger: part of the power-up asymmetry. ---
XMK1 qb q vss vss sg13_hv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMK2 q qb vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* --- power-up asymmetry: about 6 fF each ---
XCQ avdd q cap_cmim w=1.5u l=1.5u
XCQB qb vss cap_cmim w=1.5u l=1.5u
* --- output buffers on avdd: out = not qb, outb = not q. Each latch node falls fast (its NMOS) and rises
*     slowly (its long PMOS): the buffers' threshold is set low (wide NMOS, narrow PMOS, about 1 V) so that
*     they fire early in the slow rise and late in the fast fall, which brings the rise and fall delays
*     of out together. Each drives 20 fF in about 1 ns. ---
XPO out qb avdd avdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNO out qb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPOB outb q avdd avdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNOB outb q vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lvlup
