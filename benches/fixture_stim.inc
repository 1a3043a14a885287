* Sources and loads of the whole-macro benches (included by benches/fixture.inc and benches/fixture_cosim.inc).
* Supplies come through their bond wire and pad (0.5 ohm), and the chip's rails hold 1 nF from avdd and from
* dvdd to vss at the macro's pins (the rest of the transceiver's rails and their decoupling: a condition of use;
* with no capacitance on a rail fed through 0.5 ohm, a 2 ns edge on en stopped the ff_hot runs with "timestep
* too small", design notes); vcm (AVDD/2, from the board's buffer) through 1 kohm
* with its 100 pF decoupling; vin through 1 kohm with 2 pF of pad and board; the 1 MHz clock at dvdd level
* with 2 ns edges through 50 ohm (rising at tclk0 + n us); en and rst_n through 1 kohm. dout and valid each drive a kit inverter on dvdd
* (the next stage's input). The deck sets the stimulus sources en_s, rst_s, vin_s and the clock's start tclk0.
* Power-up: the run starts from every node at 0 V (tran ... uic); dvdd ramps up over the first 50 ns, then avdd,
* vcm and vin over tramp (0.5 us) from tdv (0.3 us): the logic supply first, as at a power-on that sequences
* its rails (with both rails ramping together, runs stopped with "timestep too small" at 0.1 to 0.3 us, while
* the logic sat below threshold; design notes). avdd rising with dvdd absent is the shifters bench's case (R8). A DC operating point of the whole macro, with its latches and
* self-biased reference, does not converge (design notes); the ramp is also the start that the macro must take.
.param tramp=0.5u
.param tdv=0.3u
Vavdd avdd_s 0 pwl(0 0 {tdv} 0 {tdv+tramp} {vdd})
Ravdd avdd_s avdd 0.5
Cavdd avdd vss 1n
Vdvdd dvdd_s 0 pwl(0 0 50n {dvdd})
Rdvdd dvdd_s dvdd 0.5
Cdvdd dvdd vss 1n
Rvss vss 0 0.25

Vcms vcm_s 0 pwl(0 0 {tdv} 0 {tdv+tramp} {vdd/2})
Rcm vcm_s vcm 1k
Ccm vcm 0 100p
Rvin vin_s vin 1k
Cvin vin 0 2p

* The clock: 0 V until tclk0, then 1 MHz with 2 ns straight edges (rising at tclk0 + n us). Written as a PWL
* that repeats from a point in the middle of the low half (tclk0 - 0.25 us), not as a PULSE: ngspice's PULSE
* finds its place in the period with floor((t - td)/per), which at a rising edge's start can come out one
* period short (t one ulp below tclk0 + n us, as at 35.000 us with tclk0 = 1 us); the source then never asks for
* the breakpoint at the end of that rise, so the time step out of the edge's start is a tenth of the 20 ns
* maximum, 2 ns, over the whole edge, and the whole-macro run with the logic at transistor level stopped there
* (design notes, R11). The repeating PWL's own period wrap falls on the flat low level, where a lost breakpoint
* moves nothing; each edge's corners stay breakpoints.
Vclk clk_s 0 pwl(0 0 {tclk0-0.25u} 0 {tclk0} 0 {tclk0+2n} {dvdd} {tclk0+0.5u} {dvdd} {tclk0+0.502u} 0
+ {tclk0+0.75u} 0) r={tclk0-0.25u}
Rclk clk_s clk 50
Cclk clk 0 1p
Ren en_s en 1k
Rrst rst_s rst_n 1k

Xdut avdd dvdd vss vin vcm clk en rst_n dout valid bismod
Xldout dout_l dout dvdd vss sg13g2_inv_1
Xlvalid valid_l valid dvdd vss sg13g2_inv_1
