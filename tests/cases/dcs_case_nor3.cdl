* ======================================================================
* dcs_case_nor3.cdl
* Test input: static NOR3 of the project's own
* ======================================================================
*
* Function   Y = !(A | B | C)
* Structure  MN1 to MN3 stand in parallel from Y to VGND, and MP1 to MP3 in
*            series from VPWR to Y.
*            Every device is 0.42/0.15 um and one finger.
* Use        a layout test case of the static set (reports/layout.md
*            section 8). No library or block takes it.
*
.SUBCKT dcs_case_nor3 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP2 p2 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP3 Y C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ENDS
