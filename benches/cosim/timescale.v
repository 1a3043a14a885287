// Time unit for the wake-up control's cosimulation, compiled ahead of rtl/wake_ctrl.sv.
// ngspice's manual (section "Using Icarus Verilog, and code model d_cosim") asks for a timescale even without
// delays: VVP schedules outputs on its next tick, and SPICE and Verilog time are bound to that precision,
// so the precision (1 ps) is kept far below the transient's steps.
`timescale 1ns / 1ps
