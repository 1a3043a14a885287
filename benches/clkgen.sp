* clkgen bench: non-overlap, bottom-plate lag, phase widths and AVDD current at 1 MHz, each phase line loaded as in
* the core. The clock comes as from the clk level shifter: AVDD swing, 2 ns edges, through 200 ohm. AVDD through a
* 1 ohm bond-wire resistance, with 2 pF of pad and local decoupling. Loads: the real switch networks (int1_sc,
* int2_sc) and the comparator, whose gates the phases drive; 30 fF of wire on each line (as in the core); 20 fF
* more on p1, p1b, p2 and p2b for the two OTAs' switched-capacitor CMFB switches. The loads' own logic (rail-select
* gates, comparator) has its own supply, so i_avdd_ua is the clock generator's alone (its line charge included);
* i_loads_ua is theirs. The supplies ramp up in 0.1 us from 0 (a well-defined start for the latches and floating
* plates); en rises at 0.2 us (wake) and falls at 4.2 us: the last check is that all phases sit low (complements
* high) while clk is high. Figures: nonoverlap_ns, the least gap over both edges from the last switch of one phase
* off (NMOS gate below 10 %, PMOS gate above 90 % of AVDD) to the first of the other turning on; p1d_lag_ns, the
* least of p1 fall to p1d fall and p2 fall to p2d fall; phase1_ns and phase2_ns, the widths at half AVDD;
* decide_window_ns, p1's fall to p2d's rise; right_lead_ns, the least of p1 rise to p1d rise and p2 rise to p2d
* rise (the right-plate switches close before the left-plate ones).
Vsup avdd_s 0 pwl(0 0 0.1u {vdd})
Rsup avdd_s avdd 1
XCsup avdd 0 cparasitic c=2p
Vsul avdl_s 0 pwl(0 0 0.1u {vdd})
Rsul avdl_s avdl 1
XCsul avdl 0 cparasitic c=2p
Vcm vcm 0 pwl(0 0 0.1u {vdd/2})
Vclk clk_s 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_s clk 200
Ven en_s 0 pwl(0 0 0.2u 0 0.202u {vdd} 4.2u {vdd} 4.202u 0)
Ren en_s en 200
X1 avdd 0 clk en p1 p1b p1d p1db p2 p2b p2d p2db clkgen
* loads: both switch networks, their summing nodes and outputs held near vcm as by the OTAs, v = 1
Rv v avdl 1k
Rvb vb 0 1k
Rho hold 0 1k
XL1 avdl 0 vcm vcm v vb p1 p1b p1d p1db p2 p2b p2d p2db hold s1p s1n o1p o1n int1_sc
XL2 avdl 0 o1p o1n vcm v vb p1 p1b p1d p1db p2 p2b p2d p2db hold s2p s2n o2p o2n int2_sc
Rs1p s1p vcm 10k
Rs1n s1n vcm 10k
Ro1p o1p vcm 10k
Ro1n o1n vcm 10k
Rs2p s2p vcm 10k
Rs2n s2n vcm 10k
Ro2p o2p vcm 10k
Ro2n o2n vcm 10k
Rcp cp o2p 1k
XL3 avdl 0 cp o2n p1 p2 hold q qb comp
XLq q 0 cparasitic c=20f
XLqb qb 0 cparasitic c=20f
XW1 p1 0 cparasitic c=50f
XW2 p1b 0 cparasitic c=50f
XW3 p1d 0 cparasitic c=30f
XW4 p1db 0 cparasitic c=30f
XW5 p2 0 cparasitic c=50f
XW6 p2b 0 cparasitic c=50f
XW7 p2d 0 cparasitic c=30f
XW8 p2db 0 cparasitic c=30f
.csparam vdd={vdd}
.control
let vh = vdd/2
let vl = 0.1*vdd
let vu = 0.9*vdd
save clk p1 p1b p1d p1db p2 p2b p2d p2db i(Vsup) i(Vsul)
* step limit 0.2 ns: at 2 ns ngspice stopped with "timestep too small" on avdd some 17 ns after a clk rise
tran 0.5n 5u 0 0.2n
* non-overlap, cycle 2 (clk falls at 2.0 us, rises at 2.5 us): from the last switch of one phase fully off
* (NMOS gate below 10 %, PMOS gate above 90 % of AVDD) to the first switch of the other starting to turn on
meas tran g1 trig v(p1d) val=vl fall=1 td=1.95u targ v(p2) val=vl rise=1 td=1.95u
meas tran g2 trig v(p1db) val=vu rise=1 td=1.95u targ v(p2b) val=vu fall=1 td=1.95u
meas tran g3 trig v(p1d) val=vl fall=1 td=1.95u targ v(p2b) val=vu fall=1 td=1.95u
meas tran g4 trig v(p1db) val=vu rise=1 td=1.95u targ v(p2) val=vl rise=1 td=1.95u
meas tran g5 trig v(p2d) val=vl fall=1 td=2.45u targ v(p1) val=vl rise=1 td=2.45u
meas tran g6 trig v(p2db) val=vu rise=1 td=2.45u targ v(p1b) val=vu fall=1 td=2.45u
meas tran g7 trig v(p2d) val=vl fall=1 td=2.45u targ v(p1b) val=vu fall=1 td=2.45u
meas tran g8 trig v(p2db) val=vu rise=1 td=2.45u targ v(p1) val=vl rise=1 td=2.45u
* p1 fall to p1d fall and p2 fall to p2d fall, at half AVDD (bottom-plate sampling)
meas tran d1 trig v(p1) val=vh fall=1 td=1.95u targ v(p1d) val=vh fall=1 td=1.95u
meas tran d2 trig v(p2) val=vh fall=1 td=2.45u targ v(p2d) val=vh fall=1 td=2.45u
* phase widths at half AVDD: phase 1 from 1.5 us, phase 2 from 2.0 us
meas tran w1 trig v(p1) val=vh rise=1 td=1.45u targ v(p1) val=vh fall=1 td=1.45u
meas tran w2 trig v(p2) val=vh rise=1 td=1.95u targ v(p2) val=vh fall=1 td=1.95u
* p1 fall to p2d rise (the comparator decides in this window, before the DAC's rail switches move) and the
* right-plate lead at each phase start (p2 rise to p2d rise, p1 rise to p1d rise), at half AVDD
meas tran dw trig v(p1) val=vh fall=1 td=1.95u targ v(p2d) val=vh rise=1 td=1.95u
meas tran l2 trig v(p2) val=vh rise=1 td=1.95u targ v(p2d) val=vh rise=1 td=1.95u
meas tran l1 trig v(p1) val=vh rise=1 td=2.45u targ v(p1d) val=vh rise=1 td=2.45u
* clk fall to p1 fall: the comparator decides as p1 falls
meas tran df trig v(clk) val=vh fall=1 td=1.95u targ v(p1) val=vh fall=1 td=1.95u
* complement skew: p1 rise to p1b fall
meas tran sk trig v(p1) val=vh rise=1 td=2.45u targ v(p1b) val=vh fall=1 td=2.45u
* supply currents over two cycles at 1 MHz
meas tran iav avg i(Vsup) from=2u to=4u
meas tran ilo avg i(Vsul) from=2u to=4u
* en = 0 at 4.2 us: phases at 4.9 us, clk high
meas tran e1 find v(p1) at=4.9u
meas tran e2 find v(p1d) at=4.9u
meas tran e3 find v(p2) at=4.9u
meas tran e4 find v(p2d) at=4.9u
meas tran e5 find v(p1b) at=4.9u
meas tran e6 find v(p1db) at=4.9u
meas tran e7 find v(p2b) at=4.9u
meas tran e8 find v(p2db) at=4.9u
let ga = (g1 + g2 - abs(g1 - g2))/2
let gb = (g3 + g4 - abs(g3 - g4))/2
let gc = (g5 + g6 - abs(g5 - g6))/2
let gd = (g7 + g8 - abs(g7 - g8))/2
let gab = (ga + gb - abs(ga - gb))/2
let gcd = (gc + gd - abs(gc - gd))/2
let nov = (gab + gcd - abs(gab - gcd))/2
let lag = (d1 + d2 - abs(d1 - d2))/2
let nonoverlap_ns = nov*1e9
let p1d_lag_ns = lag*1e9
let phase1_ns = w1*1e9
let phase2_ns = w2*1e9
let p1_fall_delay_ns = df*1e9
let decide_window_ns = dw*1e9
let lead = (l1 + l2 - abs(l1 - l2))/2
let right_lead_ns = lead*1e9
let complement_skew_ns = sk*1e9
let i_avdd_ua = -iav*1e6
let i_loads_ua = -ilo*1e6
let stop = (e1 lt 0.1*vdd) * (e2 lt 0.1*vdd) * (e3 lt 0.1*vdd) * (e4 lt 0.1*vdd) * (e5 gt 0.9*vdd) * (e6 gt 0.9*vdd) * (e7 gt 0.9*vdd) * (e8 gt 0.9*vdd)
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "p1d_lag_ns = $&p1d_lag_ns"
echo "phase1_ns = $&phase1_ns"
echo "phase2_ns = $&phase2_ns"
echo "p1_fall_delay_ns = $&p1_fall_delay_ns"
echo "decide_window_ns = $&decide_window_ns"
echo "right_lead_ns = $&right_lead_ns"
echo "complement_skew_ns = $&complement_skew_ns"
echo "i_avdd_ua = $&i_avdd_ua"
echo "i_loads_ua = $&i_loads_ua"
echo "en_low_stops = $&stop"
.endc
.end
