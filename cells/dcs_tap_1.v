// dcs_tap_1: well and substrate tap. No logic and no signal ports; its
// rails are joined by the row, so the model is an empty module.
`timescale 1ns/1ps
`celldefine
module dcs_tap_1;
endmodule
`endcelldefine
