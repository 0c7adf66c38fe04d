* ======================================================================
* dcs_case_bridge.cdl
* Test input: NAND2 whose series fingers differ in width
* ======================================================================
*
* Function   Y = !(A & B)
* Structure  MN1 0.52 um and MN2 0.61 um in series meet at node middle,
*            so their diffusion can join only through a bridge of one
*            empty slot (reports/layout.md). MP1 and MP2 0.42 um in
*            parallel abut at Y.
* Use        the drc and lvs case of the bridge, in signoff/cases.toml.
*            No library or block takes it.
*
.SUBCKT dcs_case_bridge A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN1 Y A middle VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=1
XMN2 middle B VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 m=1
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ENDS
