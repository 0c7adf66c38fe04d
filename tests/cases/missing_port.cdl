* ======================================================================
* missing_port.cdl
* Test input: an inverter without its VPB port
* ======================================================================
.SUBCKT missing_port A VGND VNB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15 m=1
.ENDS
