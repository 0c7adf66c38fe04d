* ======================================================================
* dcs_case_majority.cdl
* Test input: static majority gate of twelve transistors
* ======================================================================
*
* Function   Y = A & B | B & C | C & A
* Structure  mirror carry gate to the internal node Y_N, then an
*            inverter. The pull-down is A and B in series beside C in
*            series with A or B; the pull-up is its mirror. Every device
*            is 0.42/0.15 um and one finger.
* Use        the twelve-transistor case of the layout model's speed
*            (reports/layout.md). No library or block takes it.
*
.SUBCKT dcs_case_majority A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN1 Y_N A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 Y_N C n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN6 Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP2 Y_N B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP5 Y_N C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP6 Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ENDS
