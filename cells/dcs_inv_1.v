// ======================================================================
// dcs_inv_1.v
// Static inverter model
// ======================================================================
`timescale 1ns/1ps
`celldefine
module dcs_inv_1 (A, Y);
  input  A;
  output Y;

  assign Y = ~A;
endmodule
`endcelldefine
