* comp bench: decision time, smallest input decided right, and AVDD current at 1 MHz.
* clk as p1b from the clock generator: AVDD swing, 1 ns edges through 200 ohm, low (reset) in phase 1 and high
* from the fall of p1 (0.5 us into each 1 us cycle) to the rise of the next p1 (1.02 us). Inputs as integrator 2's
* outputs: through 1 kohm with 200 fF on each node; each new input is set 0.75 us into the cycle before its
* decision, while the latch still holds the last one, as x2 moves in phase 2. Decision k falls at t = k + 0.5 us.
* Decisions (input common mode about vcm, differential input):
*    0: cm +0.0 V,   -1.0 mV  sets q low first
*    1: cm +0.0 V,   +1.0 mV  resolve time
*    2: cm +0.0 V,   -1.0 mV  resolve time
*    3: cm -0.4 V,   +1.0 mV  resolve time
*    4: cm -0.4 V,   -1.0 mV  resolve time
*    5: cm +0.4 V,   +1.0 mV  resolve time
*    6: cm +0.4 V,   -1.0 mV  resolve time
*    7: cm +0.0 V,   +0.3 mV  error count
*    8: cm +0.0 V,   -0.3 mV  error count
*    9: cm +0.0 V,   +0.1 mV  error count
*   10: cm +0.0 V,   -0.1 mV  error count
*   11: cm -0.4 V,   +0.3 mV  error count
*   12: cm -0.4 V,   -0.3 mV  error count
*   13: cm -0.4 V,   +0.1 mV  error count
*   14: cm -0.4 V,   -0.1 mV  error count
*   15: cm +0.4 V,   +0.3 mV  error count
*   16: cm +0.4 V,   -0.3 mV  error count
*   17: cm +0.4 V,   +0.1 mV  error count
*   18: cm +0.4 V,   -0.1 mV  error count
*   19: cm +0.0 V,  +30.0 mV  overdrive before a small input of the other sign
*   20: cm +0.0 V,   -0.1 mV  error count
*   21: cm +0.0 V,  -30.0 mV  overdrive before a small input of the other sign
*   22: cm +0.0 V,   +0.1 mV  error count
*   23..54: cm +0.0 V, -23.25 to +23.25 mV in 1.5 mV steps  offset ramp
* resolve_ns: largest delay from clk's rise to q at 1 mV (q toggles each time) over the three common modes.
* errors: wrong decisions over 0 to 22, q read 0.45 us after the decision and again just before the next
* (through the reset: the SR latch holds). min_mv: the smallest input level (0.1, 0.3, 1 or 30 mV; 1000 if none) at
* which every decision, and every decision at the larger levels, is right.
* q and qb each carry 40 fF (DAC gates, the dout shifter and wire).
* offset_mv: the input at which q turns from 0 to 1 on a staircase from -23.25 to +23.25 mV in 1.5 mV
* steps (to +/-0.75 mV; under mismatch, the comparator's own offset, a parameter of the loop's model).
* i_avdd_ua: average AVDD current over whole cycles from the first decision on (the operating point can
* leave the SR latch midway, drawing crowbar current until the first decision sets it).
* AVDD through a 1 ohm bond-wire resistance.
Vsup avdd_s 0 {vdd}
Rsup avdd_s avdd 1
Vclk clk_s 0 pulse(0 {vdd} 0.5u 1n 1n 0.519u 1u)
Rclk clk_s clk 200
Vip ip_s 0 pwl(0 {vdd/2+0-0.0005} 0.75u {vdd/2+0-0.0005} 0.752u {vdd/2+0+0.0005} 1.75u {vdd/2+0+0.0005} 1.752u {vdd/2+0-0.0005} 2.75u {vdd/2+0-0.0005} 2.752u {vdd/2-0.4+0.0005} 3.75u {vdd/2-0.4+0.0005} 3.752u {vdd/2-0.4-0.0005} 4.75u {vdd/2-0.4-0.0005} 4.752u {vdd/2+0.4+0.0005} 5.75u {vdd/2+0.4+0.0005} 5.752u {vdd/2+0.4-0.0005} 6.75u {vdd/2+0.4-0.0005} 6.752u {vdd/2+0+0.00015} 7.75u {vdd/2+0+0.00015} 7.752u {vdd/2+0-0.00015} 8.75u {vdd/2+0-0.00015} 8.752u {vdd/2+0+5e-05} 9.75u {vdd/2+0+5e-05} 9.752u {vdd/2+0-5e-05} 10.75u {vdd/2+0-5e-05} 10.752u {vdd/2-0.4+0.00015} 11.75u {vdd/2-0.4+0.00015} 11.752u {vdd/2-0.4-0.00015} 12.75u {vdd/2-0.4-0.00015} 12.752u {vdd/2-0.4+5e-05} 13.75u {vdd/2-0.4+5e-05} 13.752u {vdd/2-0.4-5e-05} 14.75u {vdd/2-0.4-5e-05} 14.752u {vdd/2+0.4+0.00015} 15.75u {vdd/2+0.4+0.00015} 15.752u {vdd/2+0.4-0.00015} 16.75u {vdd/2+0.4-0.00015} 16.752u {vdd/2+0.4+5e-05} 17.75u {vdd/2+0.4+5e-05} 17.752u {vdd/2+0.4-5e-05} 18.75u {vdd/2+0.4-5e-05} 18.752u {vdd/2+0+0.015} 19.75u {vdd/2+0+0.015} 19.752u {vdd/2+0-5e-05} 20.75u {vdd/2+0-5e-05} 20.752u {vdd/2+0-0.015} 21.75u {vdd/2+0-0.015} 21.752u {vdd/2+0+5e-05} 22.75u {vdd/2+0+5e-05} 22.752u {vdd/2+0-0.011625} 23.75u {vdd/2+0-0.011625} 23.752u {vdd/2+0-0.010875} 24.75u {vdd/2+0-0.010875} 24.752u {vdd/2+0-0.010125} 25.75u {vdd/2+0-0.010125} 25.752u {vdd/2+0-0.009375} 26.75u {vdd/2+0-0.009375} 26.752u {vdd/2+0-0.008625} 27.75u {vdd/2+0-0.008625} 27.752u {vdd/2+0-0.007875} 28.75u {vdd/2+0-0.007875} 28.752u {vdd/2+0-0.007125} 29.75u {vdd/2+0-0.007125} 29.752u {vdd/2+0-0.006375} 30.75u {vdd/2+0-0.006375} 30.752u {vdd/2+0-0.005625} 31.75u {vdd/2+0-0.005625} 31.752u {vdd/2+0-0.004875} 32.75u {vdd/2+0-0.004875} 32.752u {vdd/2+0-0.004125} 33.75u {vdd/2+0-0.004125} 33.752u {vdd/2+0-0.003375} 34.75u {vdd/2+0-0.003375} 34.752u {vdd/2+0-0.002625} 35.75u {vdd/2+0-0.002625} 35.752u {vdd/2+0-0.001875} 36.75u {vdd/2+0-0.001875} 36.752u {vdd/2+0-0.001125} 37.75u {vdd/2+0-0.001125} 37.752u {vdd/2+0-0.000375} 38.75u {vdd/2+0-0.000375} 38.752u {vdd/2+0+0.000375} 39.75u {vdd/2+0+0.000375} 39.752u {vdd/2+0+0.001125} 40.75u {vdd/2+0+0.001125} 40.752u {vdd/2+0+0.001875} 41.75u {vdd/2+0+0.001875} 41.752u {vdd/2+0+0.002625} 42.75u {vdd/2+0+0.002625} 42.752u {vdd/2+0+0.003375} 43.75u {vdd/2+0+0.003375} 43.752u {vdd/2+0+0.004125} 44.75u {vdd/2+0+0.004125} 44.752u {vdd/2+0+0.004875} 45.75u {vdd/2+0+0.004875} 45.752u {vdd/2+0+0.005625} 46.75u {vdd/2+0+0.005625} 46.752u {vdd/2+0+0.006375} 47.75u {vdd/2+0+0.006375} 47.752u {vdd/2+0+0.007125} 48.75u {vdd/2+0+0.007125} 48.752u {vdd/2+0+0.007875} 49.75u {vdd/2+0+0.007875} 49.752u {vdd/2+0+0.008625} 50.75u {vdd/2+0+0.008625} 50.752u {vdd/2+0+0.009375} 51.75u {vdd/2+0+0.009375} 51.752u {vdd/2+0+0.010125} 52.75u {vdd/2+0+0.010125} 52.752u {vdd/2+0+0.010875} 53.75u {vdd/2+0+0.010875} 53.752u {vdd/2+0+0.011625})
Vin in_s 0 pwl(0 {vdd/2+0+0.0005} 0.75u {vdd/2+0+0.0005} 0.752u {vdd/2+0-0.0005} 1.75u {vdd/2+0-0.0005} 1.752u {vdd/2+0+0.0005} 2.75u {vdd/2+0+0.0005} 2.752u {vdd/2-0.4-0.0005} 3.75u {vdd/2-0.4-0.0005} 3.752u {vdd/2-0.4+0.0005} 4.75u {vdd/2-0.4+0.0005} 4.752u {vdd/2+0.4-0.0005} 5.75u {vdd/2+0.4-0.0005} 5.752u {vdd/2+0.4+0.0005} 6.75u {vdd/2+0.4+0.0005} 6.752u {vdd/2+0-0.00015} 7.75u {vdd/2+0-0.00015} 7.752u {vdd/2+0+0.00015} 8.75u {vdd/2+0+0.00015} 8.752u {vdd/2+0-5e-05} 9.75u {vdd/2+0-5e-05} 9.752u {vdd/2+0+5e-05} 10.75u {vdd/2+0+5e-05} 10.752u {vdd/2-0.4-0.00015} 11.75u {vdd/2-0.4-0.00015} 11.752u {vdd/2-0.4+0.00015} 12.75u {vdd/2-0.4+0.00015} 12.752u {vdd/2-0.4-5e-05} 13.75u {vdd/2-0.4-5e-05} 13.752u {vdd/2-0.4+5e-05} 14.75u {vdd/2-0.4+5e-05} 14.752u {vdd/2+0.4-0.00015} 15.75u {vdd/2+0.4-0.00015} 15.752u {vdd/2+0.4+0.00015} 16.75u {vdd/2+0.4+0.00015} 16.752u {vdd/2+0.4-5e-05} 17.75u {vdd/2+0.4-5e-05} 17.752u {vdd/2+0.4+5e-05} 18.75u {vdd/2+0.4+5e-05} 18.752u {vdd/2+0-0.015} 19.75u {vdd/2+0-0.015} 19.752u {vdd/2+0+5e-05} 20.75u {vdd/2+0+5e-05} 20.752u {vdd/2+0+0.015} 21.75u {vdd/2+0+0.015} 21.752u {vdd/2+0-5e-05} 22.75u {vdd/2+0-5e-05} 22.752u {vdd/2+0+0.011625} 23.75u {vdd/2+0+0.011625} 23.752u {vdd/2+0+0.010875} 24.75u {vdd/2+0+0.010875} 24.752u {vdd/2+0+0.010125} 25.75u {vdd/2+0+0.010125} 25.752u {vdd/2+0+0.009375} 26.75u {vdd/2+0+0.009375} 26.752u {vdd/2+0+0.008625} 27.75u {vdd/2+0+0.008625} 27.752u {vdd/2+0+0.007875} 28.75u {vdd/2+0+0.007875} 28.752u {vdd/2+0+0.007125} 29.75u {vdd/2+0+0.007125} 29.752u {vdd/2+0+0.006375} 30.75u {vdd/2+0+0.006375} 30.752u {vdd/2+0+0.005625} 31.75u {vdd/2+0+0.005625} 31.752u {vdd/2+0+0.004875} 32.75u {vdd/2+0+0.004875} 32.752u {vdd/2+0+0.004125} 33.75u {vdd/2+0+0.004125} 33.752u {vdd/2+0+0.003375} 34.75u {vdd/2+0+0.003375} 34.752u {vdd/2+0+0.002625} 35.75u {vdd/2+0+0.002625} 35.752u {vdd/2+0+0.001875} 36.75u {vdd/2+0+0.001875} 36.752u {vdd/2+0+0.001125} 37.75u {vdd/2+0+0.001125} 37.752u {vdd/2+0+0.000375} 38.75u {vdd/2+0+0.000375} 38.752u {vdd/2+0-0.000375} 39.75u {vdd/2+0-0.000375} 39.752u {vdd/2+0-0.001125} 40.75u {vdd/2+0-0.001125} 40.752u {vdd/2+0-0.001875} 41.75u {vdd/2+0-0.001875} 41.752u {vdd/2+0-0.002625} 42.75u {vdd/2+0-0.002625} 42.752u {vdd/2+0-0.003375} 43.75u {vdd/2+0-0.003375} 43.752u {vdd/2+0-0.004125} 44.75u {vdd/2+0-0.004125} 44.752u {vdd/2+0-0.004875} 45.75u {vdd/2+0-0.004875} 45.752u {vdd/2+0-0.005625} 46.75u {vdd/2+0-0.005625} 46.752u {vdd/2+0-0.006375} 47.75u {vdd/2+0-0.006375} 47.752u {vdd/2+0-0.007125} 48.75u {vdd/2+0-0.007125} 48.752u {vdd/2+0-0.007875} 49.75u {vdd/2+0-0.007875} 49.752u {vdd/2+0-0.008625} 50.75u {vdd/2+0-0.008625} 50.752u {vdd/2+0-0.009375} 51.75u {vdd/2+0-0.009375} 51.752u {vdd/2+0-0.010125} 52.75u {vdd/2+0-0.010125} 52.752u {vdd/2+0-0.010875} 53.75u {vdd/2+0-0.010875} 53.752u {vdd/2+0-0.011625})
Rip ip_s inp 1k
Rin in_s inn 1k
XCip inp 0 cparasitic c=200f
XCin inn 0 cparasitic c=200f
X1 avdd 0 inp inn clk q qb comp
XLq q 0 cparasitic c=40f
XLqb qb 0 cparasitic c=40f
.csparam vdd={vdd}
.control
let vh = vdd/2
save clk q qb inp inn ip_s i(Vsup)
tran 0.1n 55.1u 0 1n
meas tran r1 trig v(clk) val=vh rise=1 td=1.3u targ v(q) val=vh cross=1 td=1.3u
meas tran r2 trig v(clk) val=vh rise=1 td=2.3u targ v(q) val=vh cross=1 td=2.3u
meas tran r3 trig v(clk) val=vh rise=1 td=3.3u targ v(q) val=vh cross=1 td=3.3u
meas tran r4 trig v(clk) val=vh rise=1 td=4.3u targ v(q) val=vh cross=1 td=4.3u
meas tran r5 trig v(clk) val=vh rise=1 td=5.3u targ v(q) val=vh cross=1 td=5.3u
meas tran r6 trig v(clk) val=vh rise=1 td=6.3u targ v(q) val=vh cross=1 td=6.3u
meas tran qa0 find v(q) at=0.95u
meas tran qc0 find v(q) at=1.45u
meas tran qa1 find v(q) at=1.95u
meas tran qc1 find v(q) at=2.45u
meas tran qa2 find v(q) at=2.95u
meas tran qc2 find v(q) at=3.45u
meas tran qa3 find v(q) at=3.95u
meas tran qc3 find v(q) at=4.45u
meas tran qa4 find v(q) at=4.95u
meas tran qc4 find v(q) at=5.45u
meas tran qa5 find v(q) at=5.95u
meas tran qc5 find v(q) at=6.45u
meas tran qa6 find v(q) at=6.95u
meas tran qc6 find v(q) at=7.45u
meas tran qa7 find v(q) at=7.95u
meas tran qc7 find v(q) at=8.45u
meas tran qa8 find v(q) at=8.95u
meas tran qc8 find v(q) at=9.45u
meas tran qa9 find v(q) at=9.95u
meas tran qc9 find v(q) at=10.45u
meas tran qa10 find v(q) at=10.95u
meas tran qc10 find v(q) at=11.45u
meas tran qa11 find v(q) at=11.95u
meas tran qc11 find v(q) at=12.45u
meas tran qa12 find v(q) at=12.95u
meas tran qc12 find v(q) at=13.45u
meas tran qa13 find v(q) at=13.95u
meas tran qc13 find v(q) at=14.45u
meas tran qa14 find v(q) at=14.95u
meas tran qc14 find v(q) at=15.45u
meas tran qa15 find v(q) at=15.95u
meas tran qc15 find v(q) at=16.45u
meas tran qa16 find v(q) at=16.95u
meas tran qc16 find v(q) at=17.45u
meas tran qa17 find v(q) at=17.95u
meas tran qc17 find v(q) at=18.45u
meas tran qa18 find v(q) at=18.95u
meas tran qc18 find v(q) at=19.45u
meas tran qa19 find v(q) at=19.95u
meas tran qc19 find v(q) at=20.45u
meas tran qa20 find v(q) at=20.95u
meas tran qc20 find v(q) at=21.45u
meas tran qa21 find v(q) at=21.95u
meas tran qc21 find v(q) at=22.45u
meas tran qa22 find v(q) at=22.95u
meas tran qc22 find v(q) at=23.45u
meas tran qa23 find v(q) at=23.95u
meas tran qc23 find v(q) at=24.45u
meas tran qa24 find v(q) at=24.95u
meas tran qc24 find v(q) at=25.45u
meas tran qa25 find v(q) at=25.95u
meas tran qc25 find v(q) at=26.45u
meas tran qa26 find v(q) at=26.95u
meas tran qc26 find v(q) at=27.45u
meas tran qa27 find v(q) at=27.95u
meas tran qc27 find v(q) at=28.45u
meas tran qa28 find v(q) at=28.95u
meas tran qc28 find v(q) at=29.45u
meas tran qa29 find v(q) at=29.95u
meas tran qc29 find v(q) at=30.45u
meas tran qa30 find v(q) at=30.95u
meas tran qc30 find v(q) at=31.45u
meas tran qa31 find v(q) at=31.95u
meas tran qc31 find v(q) at=32.45u
meas tran qa32 find v(q) at=32.95u
meas tran qc32 find v(q) at=33.45u
meas tran qa33 find v(q) at=33.95u
meas tran qc33 find v(q) at=34.45u
meas tran qa34 find v(q) at=34.95u
meas tran qc34 find v(q) at=35.45u
meas tran qa35 find v(q) at=35.95u
meas tran qc35 find v(q) at=36.45u
meas tran qa36 find v(q) at=36.95u
meas tran qc36 find v(q) at=37.45u
meas tran qa37 find v(q) at=37.95u
meas tran qc37 find v(q) at=38.45u
meas tran qa38 find v(q) at=38.95u
meas tran qc38 find v(q) at=39.45u
meas tran qa39 find v(q) at=39.95u
meas tran qc39 find v(q) at=40.45u
meas tran qa40 find v(q) at=40.95u
meas tran qc40 find v(q) at=41.45u
meas tran qa41 find v(q) at=41.95u
meas tran qc41 find v(q) at=42.45u
meas tran qa42 find v(q) at=42.95u
meas tran qc42 find v(q) at=43.45u
meas tran qa43 find v(q) at=43.95u
meas tran qc43 find v(q) at=44.45u
meas tran qa44 find v(q) at=44.95u
meas tran qc44 find v(q) at=45.45u
meas tran qa45 find v(q) at=45.95u
meas tran qc45 find v(q) at=46.45u
meas tran qa46 find v(q) at=46.95u
meas tran qc46 find v(q) at=47.45u
meas tran qa47 find v(q) at=47.95u
meas tran qc47 find v(q) at=48.45u
meas tran qa48 find v(q) at=48.95u
meas tran qc48 find v(q) at=49.45u
meas tran qa49 find v(q) at=49.95u
meas tran qc49 find v(q) at=50.45u
meas tran qa50 find v(q) at=50.95u
meas tran qc50 find v(q) at=51.45u
meas tran qa51 find v(q) at=51.95u
meas tran qc51 find v(q) at=52.45u
meas tran qa52 find v(q) at=52.95u
meas tran qc52 find v(q) at=53.45u
meas tran qa53 find v(q) at=53.95u
meas tran qc53 find v(q) at=54.45u
meas tran qa54 find v(q) at=54.95u
meas tran qc54 find v(q) at=55.0u
meas tran iav avg i(Vsup) from=1.02u to=55.02u
let rmax = 0
let rmax = (rmax + r1 + abs(rmax - r1))/2
let rmax = (rmax + r2 + abs(rmax - r2))/2
let rmax = (rmax + r3 + abs(rmax - r3))/2
let rmax = (rmax + r4 + abs(rmax - r4))/2
let rmax = (rmax + r5 + abs(rmax - r5))/2
let rmax = (rmax + r6 + abs(rmax - r6))/2
let nerr = 0
let e30 = 0
let e1 = 0
let e03 = 0
let e01 = 0
let w = 2 - (qa0 lt vh) - (qc0 lt vh)
let nerr = nerr + (w gt 0)
let e1 = e1 + (w gt 0)
let w = 2 - (qa1 gt vh) - (qc1 gt vh)
let nerr = nerr + (w gt 0)
let e1 = e1 + (w gt 0)
let w = 2 - (qa2 lt vh) - (qc2 lt vh)
let nerr = nerr + (w gt 0)
let e1 = e1 + (w gt 0)
let w = 2 - (qa3 gt vh) - (qc3 gt vh)
let nerr = nerr + (w gt 0)
let e1 = e1 + (w gt 0)
let w = 2 - (qa4 lt vh) - (qc4 lt vh)
let nerr = nerr + (w gt 0)
let e1 = e1 + (w gt 0)
let w = 2 - (qa5 gt vh) - (qc5 gt vh)
let nerr = nerr + (w gt 0)
let e1 = e1 + (w gt 0)
let w = 2 - (qa6 lt vh) - (qc6 lt vh)
let nerr = nerr + (w gt 0)
let e1 = e1 + (w gt 0)
let w = 2 - (qa7 gt vh) - (qc7 gt vh)
let nerr = nerr + (w gt 0)
let e03 = e03 + (w gt 0)
let w = 2 - (qa8 lt vh) - (qc8 lt vh)
let nerr = nerr + (w gt 0)
let e03 = e03 + (w gt 0)
let w = 2 - (qa9 gt vh) - (qc9 gt vh)
let nerr = nerr + (w gt 0)
let e01 = e01 + (w gt 0)
let w = 2 - (qa10 lt vh) - (qc10 lt vh)
let nerr = nerr + (w gt 0)
let e01 = e01 + (w gt 0)
let w = 2 - (qa11 gt vh) - (qc11 gt vh)
let nerr = nerr + (w gt 0)
let e03 = e03 + (w gt 0)
let w = 2 - (qa12 lt vh) - (qc12 lt vh)
let nerr = nerr + (w gt 0)
let e03 = e03 + (w gt 0)
let w = 2 - (qa13 gt vh) - (qc13 gt vh)
let nerr = nerr + (w gt 0)
let e01 = e01 + (w gt 0)
let w = 2 - (qa14 lt vh) - (qc14 lt vh)
let nerr = nerr + (w gt 0)
let e01 = e01 + (w gt 0)
let w = 2 - (qa15 gt vh) - (qc15 gt vh)
let nerr = nerr + (w gt 0)
let e03 = e03 + (w gt 0)
let w = 2 - (qa16 lt vh) - (qc16 lt vh)
let nerr = nerr + (w gt 0)
let e03 = e03 + (w gt 0)
let w = 2 - (qa17 gt vh) - (qc17 gt vh)
let nerr = nerr + (w gt 0)
let e01 = e01 + (w gt 0)
let w = 2 - (qa18 lt vh) - (qc18 lt vh)
let nerr = nerr + (w gt 0)
let e01 = e01 + (w gt 0)
let w = 2 - (qa19 gt vh) - (qc19 gt vh)
let nerr = nerr + (w gt 0)
let e30 = e30 + (w gt 0)
let w = 2 - (qa20 lt vh) - (qc20 lt vh)
let nerr = nerr + (w gt 0)
let e01 = e01 + (w gt 0)
let w = 2 - (qa21 lt vh) - (qc21 lt vh)
let nerr = nerr + (w gt 0)
let e30 = e30 + (w gt 0)
let w = 2 - (qa22 gt vh) - (qc22 gt vh)
let nerr = nerr + (w gt 0)
let e01 = e01 + (w gt 0)
let m30 = (e30 gt 0)
let m1 = (e30 + e1 gt 0)
let m03 = (e30 + e1 + e03 gt 0)
let m01 = (e30 + e1 + e03 + e01 gt 0)
let min_mv = 0.1 + m01*0.2 + m03*0.7 + m1*29 + m30*970
let resolve_ns = rmax*1e9
let nhi = 0
let nhi = nhi + (qa23 gt vh)
let nhi = nhi + (qa24 gt vh)
let nhi = nhi + (qa25 gt vh)
let nhi = nhi + (qa26 gt vh)
let nhi = nhi + (qa27 gt vh)
let nhi = nhi + (qa28 gt vh)
let nhi = nhi + (qa29 gt vh)
let nhi = nhi + (qa30 gt vh)
let nhi = nhi + (qa31 gt vh)
let nhi = nhi + (qa32 gt vh)
let nhi = nhi + (qa33 gt vh)
let nhi = nhi + (qa34 gt vh)
let nhi = nhi + (qa35 gt vh)
let nhi = nhi + (qa36 gt vh)
let nhi = nhi + (qa37 gt vh)
let nhi = nhi + (qa38 gt vh)
let nhi = nhi + (qa39 gt vh)
let nhi = nhi + (qa40 gt vh)
let nhi = nhi + (qa41 gt vh)
let nhi = nhi + (qa42 gt vh)
let nhi = nhi + (qa43 gt vh)
let nhi = nhi + (qa44 gt vh)
let nhi = nhi + (qa45 gt vh)
let nhi = nhi + (qa46 gt vh)
let nhi = nhi + (qa47 gt vh)
let nhi = nhi + (qa48 gt vh)
let nhi = nhi + (qa49 gt vh)
let nhi = nhi + (qa50 gt vh)
let nhi = nhi + (qa51 gt vh)
let nhi = nhi + (qa52 gt vh)
let nhi = nhi + (qa53 gt vh)
let nhi = nhi + (qa54 gt vh)
let offset_mv = -23.25 + (32 - nhi - 0.5)*1.5
let i_avdd_ua = -iav*1e6
echo "resolve_ns = $&resolve_ns"
echo "errors = $&nerr"
echo "min_mv = $&min_mv"
echo "offset_mv = $&offset_mv"
echo "i_avdd_ua = $&i_avdd_ua"
.endc
.end
