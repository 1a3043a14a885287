* wake_aon: the wake-up control's always-on part (rail switch, ready, isolation), on dvdd, on in sleep
* Ports: dvdd vss en rst_n clk vsw ready rst_l clk_l gclk_l pd_l hold_l dout_l valid_l gclk_i pd_i hold_i dout
*   valid
*   en, rst_n, clk   the macro's pins (1.2 V logic); en is the one input that acts in sleep
*   vsw          the logic's switched rail (the synthesised wake_ctrl's supply)
*   ready, rst_l into the logic's en and rst_n: ready, and rst_n AND ready (its flip-flops' asynchronous reset)
*   clk_l        into the logic's clock: clk AND ready
*   *_l          the logic's outputs, undefined while vsw is down or rising
*   gclk_i, pd_i, hold_i   to the level shifters; dout, valid   the pins
* en low: ready falls in a few ns (isolation on: pd_i = hold_i = 1, gclk_i = dout = valid = 0, logic in reset),
*   then the header opens and the clamp pulls vsw to vss
* en high: the header closes, vsw rises through the soft-start resistor, a Schmitt detector sees it up, ready
*   rises eight gate delays later (logic's reset and isolation released together); any fall of en, even a
*   glitch, resets the whole chain at once, so a wake restarts, never ends half-way
* Devices: sg13_hv throughout (an off hv device leaks about 0.01 nA a um at ff_hot against 2 to 3 nA for sg13_lv,
*   and every gate here is biased in sleep); hv PMOS twice the NMOS width (weak drive at 1.08 V, -40 C)
* Junctions: as=ad=W*0.34u, ps=pd=2*(W+0.34u) a finger
.subckt wake_aon dvdd vss en rst_n clk vsw ready rst_l clk_l gclk_l pd_l hold_l dout_l valid_l gclk_i pd_i hold_i
+ dout valid
* --- en input: a Schmitt inverter (the pin may come slowly or with noise; its hysteresis gives ready's chain
*     a clean edge), then the true en. ---
XSP1 es1 en dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XSP2 enb_s en es1 dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XSP3 es1 enb_s vss dvdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSN1 es2 en vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSN2 enb_s en es2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSN3 es2 enb_s dvdd vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEP1 enf enb_s dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XEN1 enf enb_s vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* --- header driver: hdr_g = not en, onto the header's 40 um gate (about 90 fF) in 1 to 3 ns ---
XHP hdr_g enf dvdd dvdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XHN hdr_g enf vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- header: hv PMOS 40/0.4 um (four 10 um fingers): 0.5 nA off at ff_hot with its gate at dvdd; about 600 ohm
*     on at ss_cold (scratch device bench: 20 uA a 10 um at 50 mV), small against the soft-start resistor below,
*     which sets the rail's rise and refill. The logic takes 0.34 uA on average. ---
XPH vhd hdr_g dvdd dvdd sg13_hv_pmos w=40u l=0.4u ng=4 as=13.6p ad=13.6p ps=82.7u pd=82.7u
* --- soft start: rppd 2/40 um (about 5.5 kohm): the rail rises on an RC curve with the decap (10 to 90 % in
*     about 38 ns at ss_cold), not a straight ramp at the header's saturation current, so that no time step
*     takes the 33 cells' turn-on whole; in-rush about 0.2 mA; the logic's mean 0.34 uA drops 2 mV ---
XRH vhd vsw vss rppd w=2u l=20u b=1
* --- clamp: with the header it is an inverter whose output is the rail. It pulls vsw to vss in tens of ns
*     once en is low, so the logic's rail is at a defined 0 V in sleep (no floating rail held up by the header's
*     leakage) and its collapse is quick, not a slow ramp through the logic's thresholds. ---
XNC vsw hdr_g vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- decap on the switched rail: 2 pF (four cap_cmim units of 18.2 um square, 500 fF each). It carries the
*     charge of a clock edge of the 33 cells with a droop of 45 to 55 mV at tt (scratch bench, design notes)
*     before the header refills it. ---
XCD1 vsw vss cap_cmim w=18.2u l=18.2u
XCD2 vsw vss cap_cmim w=18.2u l=18.2u
XCD3 vsw vss cap_cmim w=18.2u l=18.2u
XCD4 vsw vss cap_cmim w=18.2u l=18.2u
* --- rail detector: a Schmitt inverter on dvdd with vsw as its input (railb), then railok; the hysteresis
*     turns a rail that rises or collapses at any speed into one fast edge each way. ---
XRP1 rs1 vsw dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP2 railb vsw rs1 dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XRP3 rs1 railb vss dvdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRN1 rs2 vsw vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRN2 railb vsw rs2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRN3 rs2 railb dvdd vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* railb, rs1, rs2: 10 fF each (cap_cmim 2.58 um squares), so the Schmitt's regenerative flip spans a few time
* steps; kept small (41 fF on the en Schmitt's output made a 15 ns ramp into the next gate at ss_cold)
XRC1 railb vss cap_cmim w=2.58u l=2.58u
XRC2 rs1 vss cap_cmim w=2.58u l=2.58u
XRC3 rs2 vss cap_cmim w=2.58u l=2.58u
XOP1 railok railb dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XON1 railok railb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* --- s = en AND railok (sb = its NAND, s = not sb): the chain's start and its reset ---
XAP1 sb enf dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XAP2 sb railok dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XAN1 sb enf an1 vss sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XAN2 an1 railok vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XSP s sb dvdd dvdd sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XSN s sb vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* --- ready's delay: eight stages y1..y8, each a slow gate (weak device on the chain's input, 9.4 fF of
*     cap_cmim on its output: about 1 to 3 ns a stage, edges of the same order, so no slow ramp into a gate)
*     with a strong second input that resets it at once: NOR stages (even) are pulled low by sb, NAND stages
*     (odd) pulled high by s. In sleep y1..y7 alternate 1, 0 and y8 = 0. ---
* y1 = not s (an inverter: its reset to 1 is s itself falling)
XD1P y1 s dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XD1N y1 s vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD1C y1 vss cap_cmim w=2.5u l=2.5u
* y2 = nor(y1, sb)
XD2P1 d2 y1 dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XD2P2 y2 sb d2 dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XD2N1 y2 y1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2N2 y2 sb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2C y2 vss cap_cmim w=2.5u l=2.5u
* y3 = nand(y2, s)
XD3P1 y3 y2 dvdd dvdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD3P2 y3 s dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3N1 y3 y2 d3 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD3N2 d3 s vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD3C y3 vss cap_cmim w=2.5u l=2.5u
* y4 = nor(y3, sb)
XD4P1 d4 y3 dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XD4P2 y4 sb d4 dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XD4N1 y4 y3 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD4N2 y4 sb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD4C y4 vss cap_cmim w=2.5u l=2.5u
* y5 = nand(y4, s)
XD5P1 y5 y4 dvdd dvdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD5P2 y5 s dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD5N1 y5 y4 d5 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD5N2 d5 s vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD5C y5 vss cap_cmim w=2.5u l=2.5u
* y6 = nor(y5, sb)
XD6P1 d6 y5 dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XD6P2 y6 sb d6 dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XD6N1 y6 y5 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD6N2 y6 sb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD6C y6 vss cap_cmim w=2.5u l=2.5u
* y7 = nand(y6, s)
XD7P1 y7 y6 dvdd dvdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD7P2 y7 s dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD7N1 y7 y6 d7 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD7N2 d7 s vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD7C y7 vss cap_cmim w=2.5u l=2.5u
* y8 = nor(y7, sb): unloaded, it drives the ready buffers
XD8P1 d8 y7 dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XD8P2 y8 sb d8 dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XD8N1 y8 y7 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD8N2 y8 sb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- ready buffers: readyb, then ready (fan-out: four isolation gates, the reset gate, the logic's en input,
*     the clock's pass gate and nand: about 25 fF) ---
XBP1 readyb y8 dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBN1 readyb y8 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBP2 ready readyb dvdd dvdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBN2 ready readyb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- into the logic: its en input is ready; rst_l = rst_n AND ready (nand, inverter), so its flip-flops sit
*     in reset from before its rail rises until ready, and never start from their power-up state ---
XTP1 rn rst_n dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XTP2 rn ready dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XTN1 rn rst_n tn1 vss sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XTN2 tn1 ready vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XTP3 rst_l rn dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTN3 rst_l rn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- the logic's clock: clk_l = clk AND ready (nand, inverter): in sleep the pin toggles only this nand's
*     gate, not the dead logic's clock gate, and the logic's clock gate gets its edge from a gate on dvdd ---
XKP1 ck1 clk dvdd dvdd sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XKP2 ck1 ready dvdd dvdd sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XKN1 ck1 clk ck2 vss sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XKN2 ck2 ready vss vss sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XKP3 clk_l ck1 dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKN3 clk_l ck1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* nand 2.4 um: a fast ck1 at ss_cold (hv PMOS near its threshold at 1.08 V, -40 C)
* ck1 41 fF (cap_cmim 5.2 um square), clk_l 9.4 fF (2.5 um square): each node of the clock cascade moves over
* several time steps at reltol 1e-4 (at 1e-3, 41 fF makes a 3 ns ramp at ss_cold that the step outgrows)
XKC1 ck1 vss cap_cmim w=5.2u l=5.2u
XKC2 clk_l vss cap_cmim w=2.5u l=2.5u
* gclk_l 41 fF (cap_cmim 5.2 um square): the clock gate's output edge, then the ten flip-flops' part of it,
* over several time steps
XKC3 gclk_l vss cap_cmim w=5.2u l=5.2u
* --- clock: a pass gate (no added switching stage in the clock path, whose edges set the run's cost) with a
*     pull-down while ready is low. The logic's clock gate opens only on a clock low after ready has risen, so
*     the first counted edge is whole; a part pulse can pass only while the logic still gives pd (at ready's
*     rise, from a clock gate latch that powered up open while the clock was high; at ready's fall, the sleep
*     entry), when the clock generator is held off anyway. Both sides sit at 0 V in sleep: no leakage. ---
XGN gclk_i ready gclk_l vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGP gclk_i readyb gclk_l dvdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGD gclk_i readyb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* --- pd_i = pd_l OR readyb (nor, inverter): 1 while ready is low, into the pd shifter ---
XPP1 pn1 pd_l dvdd dvdd sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XPP2 pdn readyb pn1 dvdd sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XPN1 pdn pd_l vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPN2 pdn readyb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPP3 pd_i pdn dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPN3 pd_i pdn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- hold_i = hold_l OR readyb, into the hold shifter ---
XHP1 hn1 hold_l dvdd dvdd sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XHP2 hdn readyb hn1 dvdd sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XHN1 hdn hold_l vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHN2 hdn readyb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHP3 hold_i hdn dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XHN3 hold_i hdn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- dout = dout_l AND ready (nand, inverter: the pin's driver) ---
XOP2 on1 dout_l dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XOP3 on1 ready dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XON2 on1 dout_l on2 vss sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XON3 on2 ready vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XOP4 dout on1 dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XON4 dout on1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- valid = valid_l AND ready ---
XVP1 vn1 valid_l dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XVP2 vn1 ready dvdd dvdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XVN1 vn1 valid_l vn2 vss sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XVN2 vn2 ready vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XVP3 valid vn1 dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XVN3 valid vn1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends wake_aon
