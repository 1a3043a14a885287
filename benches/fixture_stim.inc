* Sources and loads of the whole-macro benches (included by benches/fixture.inc and benches/fixture_cosim.inc).
* Supplies come through their bond wire and pad (0.5 ohm), and the chip's rails hold 1 nF from avdd and from
* dvdd to vss at the macro's pins (the rest of the transceiver's rails and their decoupling: a condition of use;
* with no capacitance on a rail fed through 0.5 ohm, a 2 ns edge on en stopped the ff_hot runs with "timestep
* too small", design notes); vcm (AVDD/2, from the board's buffer) through 1 kohm
* with its 100 pF decoupling; vin through 1 kohm with 2 pF of pad and board; the 1 MHz clock at dvdd level
* with 2 ns edges through 50 ohm; en and rst_n through 1 kohm. dout and valid each drive a kit inverter on dvdd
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

Vclk clk_s 0 pulse(0 {dvdd} {tclk0} 2n 2n {0.5u-2n} 1u)
Rclk clk_s clk 50
Cclk clk 0 1p
Ren en_s en 1k
Rrst rst_s rst_n 1k

Xdut avdd dvdd vss vin vcm clk en rst_n dout valid bismod
Xldout dout_l dout dvdd vss sg13g2_inv_1
Xlvalid valid_l valid dvdd vss sg13g2_inv_1
