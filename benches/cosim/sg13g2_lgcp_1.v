// sg13g2_lgcp_1: behavioural model of the kit's latch-based clock-gating cell, for the d_cosim fallback only.
//
// The kit's own Verilog (sg13g2_stdcell.v) does not compile in Icarus Verilog ("ifnone with edge-sensitive
// path" in its specify blocks), so the wake-up control's cosimulation uses this model of the one kit cell that
// rtl/wake_ctrl.sv instantiates. Function as in the kit: a latch transparent while CLK is low captures GATE,
// and GCLK = CLK & latched GATE, so GCLK cannot glitch when GATE changes in the clock's high half.
// Delays are zero here: the cosim fixture's output bridges give the edges the measured slews of the kit cells.
module sg13g2_lgcp_1 (
    output wire GCLK,
    input  wire CLK,
    input  wire GATE
);
  reg gate_l;  // the latch on the inverted clock
  always @(CLK or GATE) if (!CLK) gate_l = GATE;
  assign GCLK = CLK & gate_l;
endmodule
