* ======================================================================
* dcs_inv_1.cdl
* Static inverter
* ======================================================================
*
* Function   Y = !A
* Ports      A           input
*            Y           output
*            VPWR, VGND  supply rails
*            VPB, VNB    n-well and substrate bias (VPWR and VGND)
* Structure  MN pulls Y to VGND, MP pulls Y to VPWR, one finger each.
*
*.GROUP pulldown  MN
*.GROUP pullup    MP
.SUBCKT dcs_inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15 m=1
.ENDS
