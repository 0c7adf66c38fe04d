* ======================================================================
* sky130_fd_sc_hd__decalsize_inv.cdl
* Test input: the project's inverter under a kit-like name
* ======================================================================
*
* The netlist is dcs_inv_1's, written by this project, under a name that
* begins with the kit's prefix. The layout tool must refuse it wherever
* --cells points, so that no library cell can be taken for a kit cell.
*
.SUBCKT sky130_fd_sc_hd__decalsize_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15 m=1
.ENDS
