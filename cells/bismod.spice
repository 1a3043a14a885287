* bismod: the macro. Analog core on avdd; wake-up control (kit standard cells, synthesised from
* rtl/wake_ctrl.sv into build/rtl/wake_ctrl.spice by `make rtl`) on dvdd; level shifters between.
* Ports: avdd dvdd vss vin vcm clk en rst_n dout valid. All digital ports are 1.2 V logic on dvdd.
* The pd shifter's complement output is the clock generator's enable, so bias and clock start together and
* both are off when dvdd is absent (R8). Wire loads: the shifted controls run ~200 um to the core (20 fF).
.subckt bismod avdd dvdd vss vin vcm clk en rst_n dout valid
Xlogic dvdd vss clk en rst_n vbit gclk pd_d hold_d dout valid wake_ctrl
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
