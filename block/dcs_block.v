// ======================================================================
// dcs_block.v
// Routed trial block: two-phase CDCAL delay line
// ======================================================================
//
// Function   q at the end of stage s4's evaluate, t = (k + 2) T, is d of
//            evaluate k: a delay of two power-clock cycles.
// Phases     pc and pcbar are complementary power clocks of period T.
//            s1 and s3 evaluate while pc is high, s2 and s4 while pcbar
//            is high, so each stage reads its neighbour while that one
//            holds. d may change only while s1 holds.
// Glue       u_in forms the complement rail d_n of the single-rail input.
//            u_out restores a static level from x4_n, so q = x4.
// Rows       every row cell of the library stands in both row
//            orientations; flow.tcl places the cells.
`timescale 1ns/1ps

module dcs_block (d, pc, pcbar, q);
  input  d;
  input  pc;
  input  pcbar;
  output q;

  wire d_n;
  wire x1, x1_n;
  wire x2, x2_n;
  wire x3, x3_n;
  wire x4, x4_n;

  // ---- Input glue ------------------------------------------------------
  dcs_inv_1 u_in (.A(d), .Y(d_n));

  // ---- Delay line, neighbouring stages on opposite phases ------------------
  dcs_cdcal_buf_1 s1 (.A(d),    .A_N(d_n),  .PC(pc),    .PCBAR(pcbar), .Y(x1), .Y_N(x1_n));
  dcs_cdcal_buf_1 s2 (.A(x1),   .A_N(x1_n), .PC(pcbar), .PCBAR(pc),    .Y(x2), .Y_N(x2_n));
  dcs_cdcal_buf_1 s3 (.A(x2),   .A_N(x2_n), .PC(pc),    .PCBAR(pcbar), .Y(x3), .Y_N(x3_n));
  dcs_cdcal_buf_1 s4 (.A(x3),   .A_N(x3_n), .PC(pcbar), .PCBAR(pc),    .Y(x4), .Y_N(x4_n));

  // ---- Output glue -----------------------------------------------------
  dcs_inv_1 u_out (.A(x4_n), .Y(q));
endmodule
