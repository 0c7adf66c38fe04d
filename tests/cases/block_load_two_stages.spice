* ======================================================================
* block_load_two_stages.spice
* Two-stage CDCAL line in Magic's flat form
* ======================================================================
* Written for tests/test_block_load.py in the form of block/extract.tcl's netlist. The Verilog
* of the test names s1 (here dcs_cdcal_buf_1_1) and s2 (dcs_cdcal_buf_1_0). As Magic does, the
* outputs of s1 bear the labels of s2's inputs.
*   x1    dcs_cdcal_buf_1_0/A     1.6 fF
*   x1_n  dcs_cdcal_buf_1_0/A_N   2.5 fF
*   x2    dcs_cdcal_buf_1_0/Y     1.6 fF
*   x2_n  dcs_cdcal_buf_1_0/Y_N   1.25 fF

.subckt dcs_line d pc pcbar VPWR VGND
X0 VPWR d dcs_inv_1_0/Y VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.231 pd=2.14 as=0.231 ps=2.14 w=0.77 l=0.15
X1 dcs_inv_1_0/Y d VGND VGND sky130_fd_pr__nfet_01v8 ad=0.156 pd=1.64 as=0.156 ps=1.64 w=0.52 l=0.15
X2 dcs_cdcal_buf_1_0/A_N d dcs_cdcal_buf_1_1/a_153_47# VGND sky130_fd_pr__nfet_01v8 ad=0.156 pd=1.64 as=0.156 ps=1.64 w=0.52 l=0.15
X3 dcs_cdcal_buf_1_1/a_153_47# dcs_inv_1_0/Y dcs_cdcal_buf_1_0/A VGND sky130_fd_pr__nfet_01v8 ad=0.156 pd=1.64 as=0.156 ps=1.64 w=0.52 l=0.15
X4 dcs_cdcal_buf_1_0/A dcs_cdcal_buf_1_0/A_N dcs_cdcal_buf_1_1/a_245_289# VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.21 pd=2 as=0.21 ps=2 w=0.7 l=0.15
X5 dcs_cdcal_buf_1_0/A_N dcs_cdcal_buf_1_0/A dcs_cdcal_buf_1_1/a_245_289# VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.21 pd=2 as=0.21 ps=2 w=0.7 l=0.15
X6 dcs_cdcal_buf_1_1/a_153_47# pc pcbar VGND sky130_fd_pr__nfet_01v8 ad=0.183 pd=1.82 as=0.183 ps=1.82 w=0.61 l=0.15
X7 dcs_cdcal_buf_1_1/a_245_289# pcbar pc VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1085 pd=1.01 as=0.21 ps=2 w=0.7 l=0.15
X8 dcs_cdcal_buf_1_0/Y_N dcs_cdcal_buf_1_0/A dcs_cdcal_buf_1_0/a_153_47# VGND sky130_fd_pr__nfet_01v8 ad=0.156 pd=1.64 as=0.156 ps=1.64 w=0.52 l=0.15
X9 dcs_cdcal_buf_1_0/a_153_47# dcs_cdcal_buf_1_0/A_N dcs_cdcal_buf_1_0/Y VGND sky130_fd_pr__nfet_01v8 ad=0.156 pd=1.64 as=0.156 ps=1.64 w=0.52 l=0.15
X10 dcs_cdcal_buf_1_0/Y dcs_cdcal_buf_1_0/Y_N dcs_cdcal_buf_1_0/a_245_289# VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.21 pd=2 as=0.21 ps=2 w=0.7 l=0.15
X11 dcs_cdcal_buf_1_0/Y_N dcs_cdcal_buf_1_0/Y dcs_cdcal_buf_1_0/a_245_289# VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.21 pd=2 as=0.21 ps=2 w=0.7 l=0.15
X12 dcs_cdcal_buf_1_0/a_153_47# pcbar pc VGND sky130_fd_pr__nfet_01v8 ad=0.183 pd=1.82 as=0.183 ps=1.82 w=0.61 l=0.15
X13 dcs_cdcal_buf_1_0/a_245_289# pc pcbar VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1085 pd=1.01 as=0.21 ps=2 w=0.7 l=0.15
C0 dcs_cdcal_buf_1_0/A VGND 1.0f
C1 dcs_cdcal_buf_1_0/A dcs_cdcal_buf_1_0/A_N 0.5f
C2 dcs_cdcal_buf_1_0/A_N VGND 2.0f
C3 dcs_cdcal_buf_1_0/Y VGND 1.5f
C4 dcs_cdcal_buf_1_0/Y_N pc 0.25f
C5 dcs_cdcal_buf_1_0/Y_N VGND 1.0f
C6 pc VGND 3.0f
C7 dcs_cdcal_buf_1_0/A dcs_cdcal_buf_1_0/Y 0.1f
C8 dcs_cdcal_buf_1_1/a_153_47# VGND 0.3f $ **FLOATING
C9 dcs_cdcal_buf_1_0/Y_N pcbar 0
.ends
