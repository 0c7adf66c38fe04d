* ======================================================================
* unequal_abut_first.cdl
* Test input: two series n fingers, the first 5 nm wider
* ======================================================================
.SUBCKT unequal_abut_first A B VGND VNB VPB VPWR Y
XMN1 Y A middle VNB sky130_fd_pr__nfet_01v8 w=0.425 l=0.15 m=1
XMN2 middle B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ENDS
