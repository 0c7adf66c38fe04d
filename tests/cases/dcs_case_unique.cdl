* ======================================================================
* dcs_case_unique.cdl
* Test input: inverter of two fingers a device, one slot assignment
* ======================================================================
*
* At its lower bound of 4 sites the two n fingers and the two p fingers
* can stand only in slots 1 and 2, in the order that the symmetry
* breaking asks. tests/test_layout.cpp solves it at that width alone.
*
.SUBCKT dcs_case_unique A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=2
.ENDS
