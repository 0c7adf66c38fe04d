* ======================================================================
* dcs_case_poly4.cdl
* Layout test case: the buffer netlist at sizes that failed drc
* ======================================================================
*
* Use        a layout test case of decalsize layout, judged by
*            signoff/cases.toml; never a library cell
* Netlist    that of cells/dcs_cdcal_buf_1.cdl, devices and nets unchanged
* Origin     issue 6 case 2, where Magic found poly.4
* Sizes      MN1 0.42 um m=2, MN2 0.42 um, MN3 0.61 um m=2
*            MP1 0.65 um, MP2 0.65 um m=2, MP3 0.42 um m=2
*
*.GROUP pulldown  MN1 MN2
*.GROUP foot      MN3
*.GROUP latch     MP1 MP2
*.GROUP head      MP3
.SUBCKT dcs_case_poly4 A A_N PC PCBAR VGND VNB VPB VPWR Y Y_N
*.PININFO A:I A_N:I PC:I PCBAR:I VGND:B VNB:B VPB:B VPWR:B Y:O Y_N:O
XMN1 Y_N A foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XMN2 Y A_N foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 foot PC PCBAR VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 m=2
XMP1 Y_N Y head VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 m=1
XMP2 Y Y_N head VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 m=2
XMP3 head PCBAR PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=2
.ENDS
