* ======================================================================
* dcs_case_minimum.cdl
* Test input: dcs_cdcal_buf_1 with every device at minimum
* ======================================================================
*
* The CDCAL buffer as first committed, every device 0.42/0.15 um and one
* finger. It fails the held-high, second-stage and function rows at ss
* and at 1 GHz, so it is no start (architecture.md section 5.1). Its
* figures are in reports/start.md. It stays as the lower-bound case of
* tests/test_layout.cpp and as a layout case of signoff/cases.toml.
*
*.GROUP pulldown  MN1 MN2
*.GROUP foot      MN3
*.GROUP latch     MP1 MP2
*.GROUP head      MP3
.SUBCKT dcs_case_minimum A A_N PC PCBAR VGND VNB VPB VPWR Y Y_N
*.PININFO A:I A_N:I PC:I PCBAR:I VGND:B VNB:B VPB:B VPWR:B Y:O Y_N:O
XMN1 Y_N A foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN2 Y A_N foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 foot PC PCBAR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 Y_N Y head VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP2 Y Y_N head VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP3 head PCBAR PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ENDS
