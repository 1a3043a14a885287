* lvlup: dvdd (1.2 V) to AVDD level shifter, no static current (BISMOD)
* Ports: avdd dvdd vss in out outb
* Logic: out = in at AVDD level, outb = not in
* Power-up: with dvdd absent (in = inb = 0) the latch comes up with q = 1: out = 1, outb = 0, the sleep state of
*   every control signal (R8); set by MK1 at 4 times MK2's W/L and by cap_cmim from q to avdd and qb to vss
* Topology: inb from an inverter on dvdd; hv NMOS pull-downs on in and inb; a cross-coupled hv latch with long,
*   narrow PMOS (1.08 V on an NMOS gate overcomes 3.6 V on a PMOS gate at ss -40 C, R8); AVDD inverters
*   buffer both latch nodes onto out and outb
* Devices: hv junction areas as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um) a finger
.subckt lvlup avdd dvdd vss in out outb
* --- inb on dvdd, an inverter with the least leakage at ff_hot (it leaks whenever dvdd is up, sleep too):
*     pull-down an hv NMOS (20 pA off; 1.08 V on its gate drives MN2's 6 fF gate in under 1 ns, as MN1
*     shows), pull-up an sg13_lv PMOS at L = 0.5u (0.4 nA off against 4.7 nA at the kit cell's 0.13u; an hv
*     PMOS barely turns on at 1.08 V and -40 C). The lv NMOS is not used: it leaks 1.3 nA at 0.13u, and more
*     at longer L (reverse short-channel effect). ---
XNI inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI inb in dvdd dvdd sg13_lv_pmos w=1.12u l=0.5u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
* --- pull-downs: hv NMOS at L = 0.45u; at ss -40 C they carry about 33 uA/um at Vgs = 1.08 V, 11 uA/um at
*     0.9 V and 6 uA/um at 0.85 V (near threshold: the margin in dvdd is set here). ---
XMN1 qb in vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN2 q inb vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* --- latch PMOS, weak and small (W/L = 0.3u/2u): at 3.6 V, ss -40 C, each gives about 21 uA, so the
*     pull-downs win 9:1 at dvdd = 1.08 V and 1.7:1 at 0.85 V (R8 asks 3.6 V against 1.08 V; flips are
*     shown down to 0.85 V). The least width keeps their gates, which load the slow-rising latch nodes,
*     at 0.6 um2 each. ---
XMP1 qb q avdd avdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 q qb avdd avdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* --- NMOS keepers complete the latch, so that the losing node is held at vss (no floating buffer input,
*     no crowbar current) when neither pull-down conducts, as with dvdd absent; each is off before its
*     node has to rise, so it never fights a flip for long. MK1 (0.6u/2u, holds qb low) is 4 times MK2
*     (0.3u/4u): the power-up asymmetry, which makes q's inverter 4 times stronger up than qb's. ---
XMK1 qb q vss vss sg13_hv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMK2 q qb vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* --- power-up asymmetry for a fast AVDD ramp: about 3.4 fF each (cap_cmim 1.5u x 1.5u), q carried up with
*     avdd, qb held at vss ---
XCQ avdd q cap_cmim w=1.5u l=1.5u
XCQB qb vss cap_cmim w=1.5u l=1.5u
* --- edge kicks: 20 fF (cap_cmim 3.65 um square) from each output to the latch node that it follows. A latch node
*     falls fast (its 6 um pull-down) and rises slowly (its weak PMOS); the other output, switched by the fast
*     fall, kicks the rising node up (about 1.4 V at 3.6 V by hand estimate), so both latch nodes move fast on
*     both edges and no output edge ends a slow ramp. At power-up with dvdd absent out rises with avdd (qb low)
*     and kicks q up, the same way as the asymmetry above. No static current. ---
XKQ out q cap_cmim w=3.65u l=3.65u
XKQB outb qb cap_cmim w=3.65u l=3.65u
* --- output buffers on avdd: out = not qb, outb = not q. Each latch node falls fast (its NMOS) and rises
*     slowly (its weak PMOS): the buffers' threshold is set low (wide NMOS, narrow PMOS: 1.3 to 1.5 V) so that
*     they fire early in the slow rise and late in the fast fall, which brings the rise and fall delays
*     of out together. Each drives its 50 to 100 fF (the core's pd or hold net, or the clock generator's
*     input) in 1 to 2 ns. ---
XPO out qb avdd avdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNO out qb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPOB outb q avdd avdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNOB outb q vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lvlup
