* ======================================================================
* dcs_case_buf_two.cdl
* Test input: dcs_cdcal_buf_1 with two fingers in every group
* ======================================================================
*
* The buffer at the start sizes of cells/dcs_cdcal_buf_1.cdl with every
* device at two fingers, twelve fingers in all, the largest finger count
* of the sizer's first steps. tests/test_layout.cpp asks that it be
* drawn within the default rlimit; the model gives unknown at 18 sites,
* a listed miss (reports/layout.md section 6.6).
*
.SUBCKT dcs_case_buf_two A A_N PC PCBAR VGND VNB VPB VPWR Y Y_N
*.PININFO A:I A_N:I PC:I PCBAR:I VGND:B VNB:B VPB:B VPWR:B Y:O Y_N:O
XMN1 Y_N A foot VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=2
XMN2 Y A_N foot VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=2
XMN3 foot PC PCBAR VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 m=2
XMP1 Y_N Y head VPB sky130_fd_pr__pfet_01v8_hvt w=0.70 l=0.15 m=2
XMP2 Y Y_N head VPB sky130_fd_pr__pfet_01v8_hvt w=0.70 l=0.15 m=2
XMP3 head PCBAR PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.70 l=0.15 m=2
.ENDS
