// ======================================================================
// dcs_tap_1.v
// Well tap model with no logic
// ======================================================================
// No logic and no signal ports; the row joins its rails
`timescale 1ns/1ps
`celldefine
module dcs_tap_1;
endmodule
`endcelldefine
