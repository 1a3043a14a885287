* clkgen bench: non-overlap, clock-to-phase delay and supply current at 1 MHz, each phase line loaded
* The clock comes as from the clk level shifter: AVDD swing, 2 ns edges, through 200 ohm. AVDD through a
* 1 ohm bond-wire resistance. Each of the eight phase lines carries 100 fF, the gate load of int1_sc, int2_sc
* and both OTAs' SC-CMFB switches (about 20 to 40 fF a line) plus wiring, with margin.
* en rises at 0.2 us (wake) and falls at 7.2 us: the last check is that all phases sit low (complements high).
Vsup avdd_s 0 {vdd}
Rsup avdd_s avdd 1
Vclk clk_s 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_s clk 200
Ven en_s 0 pwl(0 0 0.2u 0 0.202u {vdd} 7.2u {vdd} 7.202u 0)
Ren en_s en 200
X1 avdd 0 clk en p1 p1b p1d p1db p2 p2b p2d p2db clkgen
XL1 p1 0 cparasitic c=100f
XL2 p1b 0 cparasitic c=100f
XL3 p1d 0 cparasitic c=100f
XL4 p1db 0 cparasitic c=100f
XL5 p2 0 cparasitic c=100f
XL6 p2b 0 cparasitic c=100f
XL7 p2d 0 cparasitic c=100f
XL8 p2db 0 cparasitic c=100f
.csparam vdd={vdd}
.control
let vh = vdd/2
save clk p1 p1b p1d p1db p2 p2b p2d p2db i(Vsup)
tran 0.1n 8u
* the four non-overlap gaps (cycle 4: clk falls at 3.0 us and rises at 3.5 us), at half AVDD
meas tran g1 trig v(p1d) val=vh fall=1 td=2.95u targ v(p2) val=vh rise=1 td=2.95u
meas tran g2 trig v(p1d) val=vh fall=1 td=2.95u targ v(p2d) val=vh rise=1 td=2.95u
meas tran g3 trig v(p2d) val=vh fall=1 td=3.45u targ v(p1) val=vh rise=1 td=3.45u
meas tran g4 trig v(p2d) val=vh fall=1 td=3.45u targ v(p1d) val=vh rise=1 td=3.45u
* clk edge to p1: rise (start of phase 1) and fall (the comparator latches as p1 falls)
meas tran dr trig v(clk) val=vh rise=1 td=3.45u targ v(p1) val=vh rise=1 td=3.45u
meas tran df trig v(clk) val=vh fall=1 td=2.95u targ v(p1) val=vh fall=1 td=2.95u
* p1 fall to p1d fall (bottom-plate margin)
meas tran dd trig v(p1) val=vh fall=1 td=2.95u targ v(p1d) val=vh fall=1 td=2.95u
* complement skew: p1 rise to p1b fall
meas tran sk trig v(p1) val=vh rise=1 td=3.45u targ v(p1b) val=vh fall=1 td=3.45u
* supply current over four cycles at 1 MHz (from AVDD, loads included)
meas tran iav avg i(Vsup) from=3u to=7u
* en = 0 at 7.2 us: phases at 7.9 us
meas tran e1 find v(p1) at=7.9u
meas tran e2 find v(p1d) at=7.9u
meas tran e3 find v(p2) at=7.9u
meas tran e4 find v(p2d) at=7.9u
meas tran e5 find v(p1b) at=7.9u
meas tran e6 find v(p1db) at=7.9u
meas tran e7 find v(p2b) at=7.9u
meas tran e8 find v(p2db) at=7.9u
let m12 = (g1 + g2 - abs(g1 - g2))/2
let m34 = (g3 + g4 - abs(g3 - g4))/2
let nov = (m12 + m34 - abs(m12 - m34))/2
let nov_ns = nov*1e9
let p1d_ns = dr*1e9
let p1f_ns = df*1e9
let dd_ns = dd*1e9
let sk_ns = sk*1e9
let i_ua = -iav*1e6
let stopok = (e1 lt 0.1*vdd) * (e2 lt 0.1*vdd) * (e3 lt 0.1*vdd) * (e4 lt 0.1*vdd) * (e5 gt 0.9*vdd) * (e6 gt 0.9*vdd) * (e7 gt 0.9*vdd) * (e8 gt 0.9*vdd)
echo "nonoverlap_ns = $&nov_ns"
echo "p1_delay_ns = $&p1d_ns"
echo "p1_fall_delay_ns = $&p1f_ns"
echo "p1d_lag_ns = $&dd_ns"
echo "complement_skew_ns = $&sk_ns"
echo "iavg_ua = $&i_ua"
echo "en_low_stops = $&stopok"
.endc
.end
