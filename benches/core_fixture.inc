* Bench fixture of the analog core with its level shifters, the logic left out: for the offset bench, whose
* 20 mismatch samples at each corner make it the costliest group of runs. The wake-up control carries no analog
* offset; the time its standard cells cost at transistor level is R9's (see the design notes). Its three outputs
* (gated clock, pd, hold) are driven here at dvdd level with 2 ns edges through the same lvlup shifters as in
* bismod, so the core sees the same control edges. Supplies (with the rails' 1 nF), vcm and vin as in
* fixture_stim.inc, with the same power-up from 0 V (tran ... uic): dvdd first, then avdd, vcm and vin.
.param tramp=0.5u
.param tdv=0.3u
.include cells/int1.spice
.include cells/int2.spice
.include cells/core.spice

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

* gated clock at the dvdd pin: first rising edge at tclk0, cycle n starts at tclk0 + n us
Vgclk gclk_s 0 pulse(0 {dvdd} {tclk0} 2n 2n {0.5u-2n} 1u)
Rgclk gclk_s gclk 200
Vpd pd_s 0 0
Rpd pd_s pd_d 200
Rhold hold_s hold_d 200
Xlsclk avdd dvdd vss gclk aclk aclkb lvlup
Xlspd avdd dvdd vss pd_d pd aen lvlup
Xlshold avdd dvdd vss hold_d hold holdb lvlup
Xcore avdd vss vcm vin aclk aen pd hold v vb core
Xwaclk aclk vss cparasitic c=20f
Xwpd pd vss cparasitic c=20f
Xwaen aen vss cparasitic c=20f
Xwhold hold vss cparasitic c=20f
* v's load in bismod: the lvldn into the logic
Xlsv avdd dvdd vss v vbit lvldn
Cvbit vbit 0 5f
