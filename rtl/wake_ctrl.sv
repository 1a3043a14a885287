// BISMOD wake-up control: sleep, deterministic wake, data-valid and the registered bit stream.
//
// Runs on dvdd (1.2 V) in the kit's sg13g2 standard cells. Plan: the architecture, section "Blocks and ports"
// (wake-up control) and review findings R5, R6 and R7.
//
//   en low (or rst_n low): sleep at once, asynchronously: bias off and clock generator stopped (pd = 1; the
//   pd shifter's complement output is the clock generator's enable), integrators held (hold = 1), valid = 0. The clock is gated at the pin by the kit's
//   clock-gating cell, ahead of the synchroniser and the shifters, so in sleep only that cell toggles (R6).
//   en high: the gate opens; a two-flop synchroniser then starts the wake at a known clock edge:
//     edge 2            bias on, clock generator on, integrators still held
//     edge 2 + N_HOLD   integrators freed (reference start-up plus CMFB settling, R7)
//     edge 2 + N_HOLD + N_FREE   valid = 1
//   dout is v, the comparator's decision of cycle n, registered at the rising edge that starts cycle n + 1 (R5).
//
// The sleep state is pd = hold = 1, valid = dout = 0: the level shifters give the analog side pd = hold = 1
// (and the clock generator's enable = 0) when dvdd is absent (R8).

module wake_ctrl #(
    parameter int N_HOLD = 14,  // cycles held: 10 us reference start-up row + 4 us for the OTAs and CMFB (R7)
    parameter int N_FREE = 2    // cycles free before valid: the first integrator's state leaves reset
) (
    input  logic clk,    // 1 MHz conversion clock, dvdd level
    input  logic en,     // 1 = convert, 0 = sleep (asynchronous)
    input  logic rst_n,  // asynchronous reset, active low
    input  logic vbit,   // comparator decision v, shifted down to dvdd
    output logic gclk,   // gated clock, to the clock shifter and the clock generator
    output logic pd,     // 1 = bias off
    output logic hold,   // 1 = integrators held in reset
    output logic dout,   // bit stream: v(n) registered at the edge that starts cycle n + 1
    output logic valid   // 1 = dout is a trustworthy bit stream
);
  localparam int N_TOT = N_HOLD + N_FREE;
  localparam int CW = $clog2(N_TOT + 1);

  logic awake_n;  // asynchronous sleep: low while en or rst_n is low
  logic sync1, sync2;
  logic [CW-1:0] count;
  logic hold_q, valid_q;

  assign awake_n = en & rst_n;

  // The kit's latch-based clock gate: glitch-free, and the only cell that toggles in sleep (R6).
  sg13g2_lgcp_1 u_clock_gate (
      .GCLK(gclk),
      .CLK (clk),
      .GATE(awake_n)
  );

  always_ff @(posedge gclk or negedge awake_n) begin
    if (!awake_n) begin
      sync1   <= 1'b0;
      sync2   <= 1'b0;
      count   <= '0;
      hold_q  <= 1'b1;
      valid_q <= 1'b0;
      dout    <= 1'b0;
    end else begin
      sync1   <= 1'b1;
      sync2   <= sync1;
      if (sync2 && (count != CW'(N_TOT))) count <= count + 1'b1;
      hold_q  <= !(sync2 && (count >= CW'(N_HOLD - 1)));
      valid_q <= sync2 && (count >= CW'(N_TOT - 1));
      dout    <= vbit;
    end
  end

  assign pd    = !sync2;
  assign hold  = hold_q;
  assign valid = valid_q;

endmodule
