* ======================================================================
* dcs_case_widest.cdl
* Test input: the widest n and p fingers of the template
* ======================================================================
*
* An n finger of 0.61 um and a p finger of 0.77 um, each within its half
* of the template. The sizer's coordinates of architecture.md section 5.1
* reach both at once, and the generator refuses the pair because no gate
* contact level fits in the middle band (Wn + Wp over 1.315 um).
*
.SUBCKT dcs_case_widest A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15 m=1
.ENDS
