* ======================================================================
* dcs_case_nand3.cdl
* Test input: static NAND3 of the project's own
* ======================================================================
*
* Function   Y = !(A & B & C)
* Structure  MN1 to MN3 stand in series from Y to VGND, and MP1 to MP3 in
*            parallel from VPWR to Y.
*            Every device is 0.42/0.15 um and one finger.
* Use        a layout test case of the static set (reports/layout.md
*            section 8). No library or block takes it.
*
.SUBCKT dcs_case_nand3 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN2 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ENDS
