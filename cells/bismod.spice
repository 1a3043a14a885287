* bismod: the macro. Analog core on avdd; wake-up control (kit standard cells, synthesised from
* rtl/wake_ctrl.sv into build/rtl/wake_ctrl.spice by `make rtl`) on its own switched rail vsw; its always-on
* part (cells/wake_aon.spice: header, ready, isolation) on dvdd; level shifters between.
* Ports: avdd dvdd vss vin vcm clk en rst_n dout valid. All digital ports are 1.2 V logic on dvdd.
* Off in sleep (R11): en low switches vsw off; the always-on isolation gives the shifters and the pins the sleep
* state (pd = hold = 1, gclk = dout = valid = 0) while ready is low, holds the logic in reset until ready, and
* passes it the pin's clock only once ready is up.
* The pd shifter's complement output is the clock generator's enable, so bias and clock start together and
* both are off when dvdd is absent (R8). Wire loads: the shifted controls run ~200 um to the core (20 fF).
.subckt bismod avdd dvdd vss vin vcm clk en rst_n dout valid
Xaon dvdd vss en rst_n clk vsw ready rst_l clk_l gclk_l pd_l hold_l dout_l valid_l gclk pd_d hold_d dout valid
+ wake_aon
Xlogic vsw vss clk_l ready rst_l vbit gclk_l pd_l hold_l dout_l valid_l wake_ctrl
Xlsclk avdd dvdd vss gclk aclk aclkb lvlup
Xlspd avdd dvdd vss pd_d pd aen lvlup
Xlshold avdd dvdd vss hold_d hold holdb lvlup
Xlsv avdd dvdd vss v vbit lvldn
Xcore avdd vss vcm vin aclk aen pd hold v vb core
Xwaclk aclk vss cparasitic c=20f
Xwpd pd vss cparasitic c=20f
Xwaen aen vss cparasitic c=20f
Xwhold hold vss cparasitic c=20f
.ends bismod
