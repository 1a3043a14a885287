* comp bench: decision delay at 1 mV overdrive, +/-100 uV decisions over the input common mode, supply current
* clk as p1b: AVDD swing, 1 ns edges through 200 ohm, high from 0.5 to 0.97 us of each 1 us cycle (the latch
* regenerates on its rise). Inputs as integrator 2's outputs: through 1 kohm with 200 fF on each node, set during
* the reset half (0.2 us into each cycle). Cycles: +1, -1, +1 mV at vcm; -/+100 uV at vcm, at vcm - 0.4 V and at
* vcm + 0.4 V (x2's range); -1 mV. q and qb each carry 20 fF (DAC gates and the dout shifter).
* AVDD through a 1 ohm bond-wire resistance.
Vsup avdd_s 0 {vdd}
Rsup avdd_s avdd 1
Vclk clk_s 0 pulse(0 {vdd} 0.5u 1n 1n 0.469u 1u)
Rclk clk_s clk 200
Vip ip_s 0 pwl(0 {vdd/2+0+0.0005} 1.2u {vdd/2+0+0.0005} 1.202u {vdd/2+0-0.0005} 2.2u {vdd/2+0-0.0005} 2.202u {vdd/2+0+0.0005} 3.2u {vdd/2+0+0.0005} 3.202u {vdd/2+0-5e-05} 4.2u {vdd/2+0-5e-05} 4.202u {vdd/2+0+5e-05} 5.2u {vdd/2+0+5e-05} 5.202u {vdd/2-0.4-5e-05} 6.2u {vdd/2-0.4-5e-05} 6.202u {vdd/2-0.4+5e-05} 7.2u {vdd/2-0.4+5e-05} 7.202u {vdd/2+0.4-5e-05} 8.2u {vdd/2+0.4-5e-05} 8.202u {vdd/2+0.4+5e-05} 9.2u {vdd/2+0.4+5e-05} 9.202u {vdd/2+0-0.0005})
Vin in_s 0 pwl(0 {vdd/2+0-0.0005} 1.2u {vdd/2+0-0.0005} 1.202u {vdd/2+0+0.0005} 2.2u {vdd/2+0+0.0005} 2.202u {vdd/2+0-0.0005} 3.2u {vdd/2+0-0.0005} 3.202u {vdd/2+0+5e-05} 4.2u {vdd/2+0+5e-05} 4.202u {vdd/2+0-5e-05} 5.2u {vdd/2+0-5e-05} 5.202u {vdd/2-0.4+5e-05} 6.2u {vdd/2-0.4+5e-05} 6.202u {vdd/2-0.4-5e-05} 7.2u {vdd/2-0.4-5e-05} 7.202u {vdd/2+0.4+5e-05} 8.2u {vdd/2+0.4+5e-05} 8.202u {vdd/2+0.4-5e-05} 9.2u {vdd/2+0.4-5e-05} 9.202u {vdd/2+0+0.0005})
Rip ip_s inp 1k
Rin in_s inn 1k
XCip inp 0 cparasitic c=200f
XCin inn 0 cparasitic c=200f
X1 avdd 0 inp inn clk q qb comp
XLq q 0 cparasitic c=20f
XLqb qb 0 cparasitic c=20f
.csparam vdd={vdd}
.control
let vh = vdd/2
save clk q qb inp inn ip_s i(Vsup)
tran 0.05n 10u
* delay from clk's rise to q at 1 mV overdrive: q falls in cycle 1, rises in cycle 2
meas tran dfall trig v(clk) val=vh rise=1 td=1.4u targ v(q) val=vh fall=1 td=1.4u
meas tran drise trig v(clk) val=vh rise=1 td=2.4u targ v(q) val=vh rise=1 td=2.4u
* +/-100 uV: q after the decision (0.9 us) and held through the next reset (1.45 us)
meas tran q3 find v(q) at=3.9u
meas tran h3 find v(q) at=4.45u
meas tran q4 find v(q) at=4.9u
meas tran h4 find v(q) at=5.45u
meas tran q5 find v(q) at=5.9u
meas tran h5 find v(q) at=6.45u
meas tran q6 find v(q) at=6.9u
meas tran h6 find v(q) at=7.45u
meas tran q7 find v(q) at=7.9u
meas tran h7 find v(q) at=8.45u
meas tran q8 find v(q) at=8.9u
meas tran h8 find v(q) at=9.45u
* kickback: largest disturbance of inp from its source (1 kohm, 200 fF), in the 1 mV cycles
let kk = abs(v(inp) - v(ip_s))
meas tran kick max kk from=1.45u to=2.95u
meas tran iav avg i(Vsup) from=1u to=9u
let dmax = (dfall + drise + abs(dfall - drise))/2
let delay_ns = dmax*1e9
let pass = (q3 lt vh) * (h3 lt vh) * (q4 gt vh) * (h4 gt vh) * (q5 lt vh) * (h5 lt vh) * (q6 gt vh) * (h6 gt vh) * (q7 lt vh) * (h7 lt vh) * (q8 gt vh) * (h8 gt vh)
let i_ua = -iav*1e6
echo "delay_ns = $&delay_ns"
echo "pass_100uv = $&pass"
echo "iavg_ua = $&i_ua"
let kick_mv = kick*1e3
echo "kickback_mv = $&kick_mv"
.endc
.end
