* ======================================================================
* dcs_case_spread_12.cdl
* Layout test case: buffer sizes that the generator failed
* ======================================================================
*
* Use        a layout test case of decalsize layout, judged by
*            signoff/cases.toml; never a library cell
* Netlist    that of cells/dcs_cdcal_buf_1.cdl, devices and nets unchanged
* Origin     point 12 of 16 of a size spread over the four groups: one
*            and two fingers, least and greatest widths, every pair of
*            two groups' choices once (an orthogonal array of strength 2).
*            With the generator of commit c2663cb z3 refuted 12 to 16
*            sites and gave unknown at 17, so no layout was written.
* Sizes      MN1 0.42 um m=2, MN2 0.42 um m=2, MN3 0.61 um m=2
*            MP1 0.77 um, MP2 0.77 um, MP3 0.77 um m=2
*
*.GROUP pulldown  MN1 MN2
*.GROUP foot      MN3
*.GROUP latch     MP1 MP2
*.GROUP head      MP3
.SUBCKT dcs_case_spread_12 A A_N PC PCBAR VGND VNB VPB VPWR Y Y_N
*.PININFO A:I A_N:I PC:I PCBAR:I VGND:B VNB:B VPB:B VPWR:B Y:O Y_N:O
XMN1 Y_N A foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XMN2 Y A_N foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XMN3 foot PC PCBAR VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 m=2
XMP1 Y_N Y head VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15 m=1
XMP2 Y Y_N head VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15 m=1
XMP3 head PCBAR PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15 m=2
.ENDS
