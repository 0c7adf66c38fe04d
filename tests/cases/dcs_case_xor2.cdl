* ======================================================================
* dcs_case_xor2.cdl
* Test input: static XOR2 of the project's own
* ======================================================================
*
* Function   Y = A ^ B
* Structure  Two inverters make A_N and B_N. The pull-down is A and B in series
*            beside A_N and B_N in series. The pull-up is A or B in series with
*            A_N or B_N.
*            Every device is 0.42/0.15 um and one finger.
* Use        a layout test case of the static set (reports/layout.md
*            section 8). No library or block takes it.
*
.SUBCKT dcs_case_xor2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN1 A_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 A_N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMN2 B_N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP2 B_N B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMN3 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN4 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN5 Y A_N n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN6 n2 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP3 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP4 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP5 Y A_N p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP6 Y B_N p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ENDS
