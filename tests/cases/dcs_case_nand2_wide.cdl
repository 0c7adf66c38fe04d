* ======================================================================
* dcs_case_nand2_wide.cdl
* Test input: NAND2 refuted at its bound, drawn one site wider
* ======================================================================
*
* Function   Y = !(A & B)
* Structure  MN1 and MN2 in series to VGND; MP1 of two fingers and MP2
*            in parallel to VPWR. Every finger is 0.42/0.15 um.
* Use        the discrete model refutes its lower bound of 5 sites and
*            draws it at 6 (tests/test_layout.cpp,
*            discrete_refuted_then_wider). No library or block takes it.
*
.SUBCKT dcs_case_nand2_wide A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=2
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ENDS
