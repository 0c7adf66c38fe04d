* ======================================================================
* hand_calc_cell.spice
* Test input: written dcs_cdcal_buf_1 shaped like extraction
* ======================================================================
* A netlist written for the unit tests of hold_hand_calc.py, in the form
* of a Magic extraction: the six devices of the CDL at 0.42/0.15, and
* wire capacitors in round values on foot, Y, Y_N and head.
*
* Diffusion per device end, in round figures
*   contacted end             ad = 0.12 um^2   pd = 1.4 um
*   half of a shared end      ad = 0.06 um^2   pd = 0.7 um
* MN1 and MN2 share foot, MP1 and MP2 share head.
.subckt dcs_cdcal_buf_1 A A_N PC PCBAR VGND VNB VPB VPWR Y Y_N

* ---- Pull-down -------------------------------------------------------
X0 Y_N A foot VNB sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.15
X1 Y A_N foot VNB sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.15
X2 foot PC PCBAR VNB sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15

* ---- Pull-up ---------------------------------------------------------
X3 Y_N Y head VPB sky130_fd_pr__pfet_01v8_hvt ad=0.12 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.15
X4 Y Y_N head VPB sky130_fd_pr__pfet_01v8_hvt ad=0.12 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.15
X5 head PCBAR PC VPB sky130_fd_pr__pfet_01v8_hvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15

* ---- Wiring ----------------------------------------------------------
Cw0  Y    VGND   3e-16
Cw1  Y    VPWR   1e-16
Cw2  Y    Y_N    2e-16
Cw3  Y    A_N    5e-17
Cw4  Y    foot   1e-16
Cw5  foot VGND   1e-16
Cw6  foot PCBAR  2e-16
Cw7  Y_N  VGND   2e-16
Cw8  Y_N  foot   2e-16
Cw9  head PC     2e-16
Cw10 head VPWR   3e-16
Cw11 head Y      5e-17
.ends dcs_cdcal_buf_1
