* ======================================================================
* undrawable_p_width.cdl
* Test input: a p finger of 0.78 um, just past 0.775 um
* ======================================================================
.SUBCKT undrawable_p_width A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15 m=1
.ENDS
