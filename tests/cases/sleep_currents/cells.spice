* ======================================================================
* cells.spice
* Test input: written two-device cell shaped like extraction
* ======================================================================
* A cell written for tests/test_sleep_currents.py in the form of a Magic extraction: a p
* device from Y to PC on VPB and an n device from Y to an inner net.
.subckt two_device_cell A PC VPB Y
X0 Y A PC VPB sky130_fd_pr__pfet_01v8_hvt ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X1 Y A inner 0 sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
Cw0 A Y 1e-17
.ends
