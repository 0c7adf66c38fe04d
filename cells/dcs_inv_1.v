// dcs_inv_1: static inverter, Y = !A.
`timescale 1ns/1ps
`celldefine
module dcs_inv_1 (A, Y);
  input  A;
  output Y;

  assign Y = ~A;
endmodule
`endcelldefine
