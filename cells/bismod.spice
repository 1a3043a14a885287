* bismod: the macro, BISMOD's second-order single-bit switched-capacitor delta-sigma modulator
* Ports: avdd dvdd vss vin vcm clk en rst_n dout valid; every digital port is 1.2 V logic on dvdd
* Rails: analog core on avdd; wake-up control (kit standard cells, synthesised from rtl/wake_ctrl.sv into
*   build/rtl/wake_ctrl.spice by `make rtl`) on its switched rail vsw; its always-on part (wake_aon: header,
*   ready, isolation) on dvdd; level shifters between
* Sleep (R11): en low switches vsw off; while ready is low the always-on isolation gives the shifters and the
*   pins the sleep state (pd = hold = 1, gclk = dout = valid = 0) and holds the logic in reset; the logic gets
*   the pin's clock only once ready is up
* Enable: the pd shifter's complement output enables the clock generator, so bias and clock start together and
*   both are off when dvdd is absent (R8)
* Wire loads: the shifted controls run ~200 um to the core (20 fF)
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
