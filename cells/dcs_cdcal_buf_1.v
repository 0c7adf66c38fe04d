// ======================================================================
// dcs_cdcal_buf_1.v
// CDCAL buffer model, a latch on PC
// ======================================================================
// A latch whose enable is the power clock PC: while PC is 1 (evaluate) the
// cell drives Y = A and Y_N = !A; while PC is 0 (hold) both outputs keep
// their values. PCBAR switches against PC; it powers the pull-down path and
// carries no logic of its own. A_N is the complement of A (dual rail).
// Power clocks and rails belong to the netlist; only signal ports are here.
`timescale 1ns/1ps
`celldefine
module dcs_cdcal_buf_1 (A, A_N, PC, PCBAR, Y, Y_N);
  input  A;
  input  PC;
  // A_N repeats A inverted and PCBAR repeats PC inverted: no logic of their own.
  /* verilator lint_off UNUSEDSIGNAL */
  input  A_N;
  input  PCBAR;
  /* verilator lint_on UNUSEDSIGNAL */
  output Y;
  output Y_N;

  reg q;

  // an intended latch: transparent while PC is 1
  /* verilator lint_off LATCH */
  always @(PC or A)
    if (PC)
      q = A;
  /* verilator lint_on LATCH */

  assign Y   = q;
  assign Y_N = ~q;
endmodule
`endcelldefine
