* ======================================================================
* cdcal_hold_tt_cells.spice
* Test input: extracted dcs_cdcal_buf_1 of cdcal_hold at tt
* ======================================================================
* A copy of build/signoff/decalsize/spec/cdcal_hold/tt/cells.spice, the
* netlist that `signoff run signoff/decalsize.toml` extracted and simulated.
* The cells of bench cdcal_hold
* dcs_cdcal_buf_1, extracted by Magic
.subckt dcs_cdcal_buf_1 A A_N PC PCBAR VGND VNB VPB VPWR Y Y_N
X0 Y A_N foot VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
X1 foot PC PCBAR VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X2 head PCBAR PC VPB sky130_fd_pr__pfet_01v8_hvt ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X3 Y Y_N head VPB sky130_fd_pr__pfet_01v8_hvt ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X4 head Y Y_N VPB sky130_fd_pr__pfet_01v8_hvt ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X5 foot A Y_N VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15
Cw0 A A_N 6.132e-17
Cw1 A PC 4.83e-18
Cw2 A PCBAR 4.13e-18
Cw3 A VGND 1.766e-17
Cw4 A VNB 1.2043e-16
Cw5 A VPB 6.546e-17
Cw6 A VPWR 1.975e-17
Cw7 A Y 3.23e-18
Cw8 A Y_N 2.941e-17
Cw9 A foot 4.134e-17
Cw10 A_N PC 8.73e-18
Cw11 A_N PCBAR 3.79e-18
Cw12 A_N VGND 1.534e-17
Cw13 A_N VNB 8.887e-17
Cw14 A_N VPB 6.48e-17
Cw15 A_N VPWR 2.07e-17
Cw16 A_N Y 3.512e-17
Cw17 A_N Y_N 3.331e-17
Cw18 A_N foot 2.864e-17
Cw19 A_N head 2.45e-18
Cw20 PC PCBAR 2.5265e-16
Cw21 PC VGND 2.032e-17
Cw22 PC VNB 3.1621e-16
Cw23 PC VPB 9.163e-17
Cw24 PC VPWR 5.9584e-16
Cw25 PC Y 1.0333e-16
Cw26 PC Y_N 5.742e-17
Cw27 PC foot 1.3648e-16
Cw28 PC head 4.7315e-16
Cw29 PCBAR VGND 3.6117e-16
Cw30 PCBAR VNB 3.6753e-16
Cw31 PCBAR VPB 8.936e-17
Cw32 PCBAR VPWR 1.799e-17
Cw33 PCBAR Y 1.8415e-16
Cw34 PCBAR Y_N 8.467e-17
Cw35 PCBAR foot 2.1782e-16
Cw36 PCBAR head 3.529e-17
Cw37 VGND VNB 6.4194e-16
Cw38 VGND VPB 2.521e-17
Cw39 VGND VPWR 3.988e-17
Cw40 VGND Y 4.3463e-16
Cw41 VGND Y_N 4.625e-17
Cw42 VGND foot 4.885e-17
Cw43 VGND head 1.19e-18
Cw44 VNB VPB 9.7704e-16
Cw45 VNB VPWR 5.0548e-16
Cw46 VNB Y 1.62e-16
Cw47 VNB Y_N 1.7332e-16
Cw48 VNB foot 7.146e-17
Cw49 VNB head 2.901e-17
Cw50 VPB VPWR 1.7555e-16
Cw51 VPB Y 9.764e-17
Cw52 VPB Y_N 1.1216e-16
Cw53 VPB foot 3.406e-17
Cw54 VPB head 6.652e-17
Cw55 VPWR Y 3.521e-17
Cw56 VPWR Y_N 3.882e-17
Cw57 VPWR foot 5.308e-17
Cw58 VPWR head 9.437e-17
Cw59 Y Y_N 5.1379e-16
Cw60 Y foot 9.094e-17
Cw61 Y head 7.847e-17
Cw62 Y_N foot 4.5787e-16
Cw63 Y_N head 7.142e-17
Cw64 foot head 3.5732e-16
.ends dcs_cdcal_buf_1
