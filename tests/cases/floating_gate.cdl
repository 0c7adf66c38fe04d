* ======================================================================
* floating_gate.cdl
* Test input: a gate net that nothing drives
* ======================================================================
*
* The gate net G of MN and MP is neither a port nor a diffusion net, so
* the layout tool must refuse the netlist and name G.
*
.SUBCKT floating_gate A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN Y G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP Y G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ENDS
