* ======================================================================
* undrawable_width.cdl
* Test input: an n finger of 0.62 um, just past 0.615 um
* ======================================================================
.SUBCKT undrawable_width A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15 m=1
.ENDS
