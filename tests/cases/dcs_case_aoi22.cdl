* ======================================================================
* dcs_case_aoi22.cdl
* Test input: static AOI22 of the project's own
* ======================================================================
*
* Function   Y = !(A1 & A2 | B1 & B2)
* Structure  The pull-down is two pairs in series, side by side. The pull-up is
*            two pairs in parallel, in series with each other.
*            Every device is 0.42/0.15 um and one finger.
* Use        a layout test case of the static set (reports/layout.md
*            section 8). No library or block takes it.
*
.SUBCKT dcs_case_aoi22 A1 A2 B1 B2 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I B2:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 Y B1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN4 n2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP3 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP4 Y B2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ENDS
