* ======================================================================
* narrow_finger.cdl
* Test input: an n finger of 0.41 um, just under 0.42 um
* ======================================================================
.SUBCKT narrow_finger A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.41 l=0.15 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15 m=1
.ENDS
