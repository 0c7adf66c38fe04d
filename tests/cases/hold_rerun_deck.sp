* ======================================================================
* hold_rerun_deck.sp
* Test input: written deck in the form of a signoff run.sp
* ======================================================================
* The netlist part of benches/cdcal_hold.sp as signoff writes it into a
* run folder, without the model files, for the unit tests of
* tests/hold_rerun_check.py. It names no model library, so ngspice
* cannot run it.
.temp 25
.param vdd=1.8
.include cells.spice
.options num_threads=1
.param freq = 400e6
.param cload = 2f
.param resolve_level = 0.95
.csparam resolve_level = {resolve_level}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VPC  pc    0 SIN({vdd/2} {vdd/2} {freq} 0 0 0)
VPCB pcbar 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)
VPC_NEXT  pc_next    0 SIN({vdd/2} {vdd/2} {freq} 0 0 0)
VPCB_NEXT pcbar_next 0 SIN({vdd/2} {vdd/2} {freq} 0 0 180)
VA   a   0 0
VAN  a_n 0 {vdd}
Xdut  a a_n pc pcbar vgnd vgnd vpwr vpwr y y_n dcs_cdcal_buf_1
Xnext y y_n pcbar_next pc_next vgnd vgnd vpwr vpwr y2 y2_n dcs_cdcal_buf_1
CY   y    0 {cload}
CYN  y_n  0 {cload}
.control
compose dat values 0 1 0 1 0 1 0 0 0 0 1 1 1 1 0 1 1 0 0 1
.endc
.end
