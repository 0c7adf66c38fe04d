* ======================================================================
* widest_inverter.cdl
* Test input: an inverter at the widest n and p fingers
* ======================================================================
.SUBCKT widest_inverter A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.615 l=0.15 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.775 l=0.15 m=1
.ENDS
