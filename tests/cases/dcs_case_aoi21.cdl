* ======================================================================
* dcs_case_aoi21.cdl
* Test input: static AOI21 of the project's own
* ======================================================================
*
* Function   Y = !(A1 & A2 | B1)
* Structure  The pull-down is MN1 and MN2 in series beside MN3. The pull-up is
*            MP1 and MP2 in parallel, in series with MP3.
*            Every device is 0.42/0.15 um and one finger.
* Use        a layout test case of the static set (reports/layout.md
*            section 8). No library or block takes it.
*
.SUBCKT dcs_case_aoi21 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP3 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ENDS
