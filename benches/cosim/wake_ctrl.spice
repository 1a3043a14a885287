* wake_ctrl (d_cosim fallback): the wake-up control as its RTL under Icarus Verilog, inside ngspice's d_cosim,
* for the long loop benches only (the architecture, "Blocks and ports", wake-up control; design review R9).
* Same name and ports as the synthesised netlist build/rtl/wake_ctrl.spice, so cells/bismod.spice takes it
* unchanged: dvdd vss clk en rst_n vbit gclk pd hold dout valid.
* Image: build/cosim/wake_ctrl.vvp, from rtl/wake_ctrl.sv and the behavioural sg13g2_lgcp_1 (benches/cosim/),
* built by scripts/build_cosim.sh. signoff replaces $ROOT by the project's root.
*
* Edges are the kit cells' own, measured at tt, 1.2 V, 27 C from the kit SPICE into 10 fF (10-90 %):
*   sg13g2_lgcp_1 GCLK   rise 117 ps, fall 99 ps; CLK to GCLK 0.30 ns (clock pin with 2 ns edges)
*   sg13g2_dfrbpq_1 Q    rise  74 ps, fall 57 ps; CLK to Q 0.18 to 0.19 ns
* A bridge's t_rise is its 0-100 % ramp, so t = slew / 0.8. The whole cell delay sits in the cosim's delay,
* 0.30 ns, and the input bridges wait only 1 ps (their least): gclk follows clk by the gate's 0.30 ns; the
* registered outputs come with it (the flops' extra 0.19 ns is left out: it is 0.02 % of the 1 us cycle); the
* asynchronous reset (en or rst_n low) reaches the outputs in 0.30 ns too, within the kit's
* sg13g2_dfrbpq_1 RESET_B to Q: 0.22 to 0.41 ns in its typical Liberty table (1.2 V, 25 C) for input slews up to
* 0.33 ns and loads up to 23 fF.
* Why the input bridges wait 1 ps and not part of the delay (design notes, R11): ngspice advances the cosim only
* on accepted analog steps. An input bridge sees its threshold crossed at an accepted point t_a and hands the
* edge to Icarus at t_a + its delay; Icarus answers at once, and if the analog step already taken from t_a runs
* past that answer by more than the cosim's delay, ngspice backs up to a point just after the answer and redoes
* the step at first order. Should that shorter step be rejected (truncation error at the knee of the clock's
* edge) and cut below the input bridge's delay, the next accepted point lies behind Icarus's time: "time
* reversal in Icarus Shim VPI". With the old split (0.11 ns in the clock's bridge) the ss_hot loop runs did this
* at two clock edges in 40 us, the redone step being cut to 0.105 ns; with 1 ps a rejected step would have to be
* cut below 1 ps. What it costs: nothing on the delays above (the clock path keeps 0.30 ns); the logic samples
* vbit at the clock's threshold crossing (before: 0.11 ns after it), where the kit's flip-flop samples it at
* gclk's edge, 0.30 ns after; vbit moves only well after gclk has gone through the shifter and the clock
* generator. A crossing is seen at the first accepted analog point past the threshold, so an edge's timing
* carries up to one analog step (a few hundred ps at an edge) of extra delay, as before.
* Supply: in cells/bismod.spice this subcircuit's dvdd port is the logic's switched rail vsw (R11), so its outputs
* fall with that rail in sleep and rise with it at a wake, like the cells'; its inputs en and rst_n come from the
* always-on part (cells/wake_aon.spice, transistors: ready and rst_n AND ready), which resets it until ready.
* Inputs switch at dvdd/2 with one threshold (a band between in_low and in_high gives Icarus 0 -> X -> 1, two
* posedges). Outputs are 0/1 ramps scaled by the local V(dvdd, vss), so they track the supply's ramp and its
* drop like a cell's output (bridges at fixed 0 to dvdd levels stopped the loop with "timestep too small" at
* 12 and 16 us; design notes).
* Each input carries a kit input pin's gate load (2 fF). What the model leaves out: the logic's supply current
* (0.34 uA at tt while clocking, 0.4 uW: i(Vdvdd) reads the shifters and the output inverters only) and leakage.
.subckt wake_ctrl dvdd vss clk en rst_n vbit gclk pd hold dout valid
Cclk clk vss 2f
Cen en vss 2f
Crst rst_n vss 2f
Cvbit vbit vss 2f
Ain [clk en rst_n vbit] [d_clk d_en d_rst_n d_vbit] wake_adc
* ports of module wake_ctrl in their order: inputs clk en rst_n vbit, outputs gclk pd hold dout valid
Artl [d_clk d_en d_rst_n d_vbit] [d_gclk d_pd d_hold d_dout d_valid] wake_rtl
Agclk [d_gclk] [u_gclk] wake_dac_gclk
Aout [d_pd d_hold d_dout d_valid] [u_pd u_hold u_dout u_valid] wake_dac_q
Bgclk gclk vss v = v(dvdd, vss) * v(u_gclk, vss)
Bpd pd vss v = v(dvdd, vss) * v(u_pd, vss)
Bhold hold vss v = v(dvdd, vss) * v(u_hold, vss)
Bdout dout vss v = v(dvdd, vss) * v(u_dout, vss)
Bvalid valid vss v = v(dvdd, vss) * v(u_valid, vss)
.ends wake_ctrl
.model wake_adc adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p)
.model wake_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/wake_ctrl.vvp"] delay=0.30n)
.model wake_dac_gclk dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.146n t_fall=0.124n)
.model wake_dac_q dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.092n t_fall=0.071n)
