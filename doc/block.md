# dcs_block: routed trial block

## 1. Function

dcs_block is a delay line of four CDCAL buffers on alternating power-clock phases. It uses every row
cell of the library, each in both row orientations, so that signoff's routed check judges the cells
as a block router sees them. Later cells join it as they land, and it grows into the counter of
architecture section 5.5.

With power clocks pc and pcbar of period T, q at t = (k + 2) T equals d of evaluate k. s1 and s3
evaluate while pc is high, and s2 and s4 while pcbar is high, so each stage reads its neighbour while
that one holds. d may change only while s1 holds, in the second half of a pc period. The block's
Verilog netlist is block/dcs_block.v.

The ports are listed below.

| port | direction | layer | function |
|---|---|---|---|
| d | input | met3, left edge | data, single rail, static levels |
| pc | input | met3, right edge | power clock, PC of s1 and s3 and PCBAR of s2 and s4 |
| pcbar | input | met3, right edge | power clock, PC of s2 and s4 and PCBAR of s1 and s3 |
| q | output | met3, left edge | d delayed by two cycles, static levels |
| VPWR | power | met4 straps | 1.8 V, also the n-well bias |
| VGND | ground | met4 straps | 0 V, also the substrate bias |

## 2. Circuit

The instances are listed below, in the order of the data path.

| instance | cell | inputs | PC pin | PCBAR pin | outputs | row |
|---|---|---|---|---|---|---|
| u_in | dcs_inv_1 | d | none | none | d_n | 0, N |
| s1 | dcs_cdcal_buf_1 | d, d_n | pc | pcbar | x1, x1_n | 0, N |
| s2 | dcs_cdcal_buf_1 | x1, x1_n | pcbar | pc | x2, x2_n | 0, N |
| s3 | dcs_cdcal_buf_1 | x2, x2_n | pc | pcbar | x3, x3_n | 1, FS |
| s4 | dcs_cdcal_buf_1 | x3, x3_n | pcbar | pc | x4, x4_n | 1, FS |
| u_out | dcs_inv_1 | x4_n | none | none | q | 1, FS |

u_in forms the complement rail of d. u_out restores a static level from x4_n, so q follows x4. x4
drives nothing.

## 3. Floorplan and placement

block/flow.tcl runs the flow in OpenROAD. The floorplan figures are listed below.

| item | value |
|---|---|
| die | 32.20 x 9.52 um |
| core | the widest row of the row plan with its gaps, and 13 spare sites for the taps: 58 sites of dcs_site with 17-site buffers, by 2 rows, origin (2.76, 2.38) um |
| rows | row 0 N, row 1 FS, sharing the VPWR rail |
| tracks | the kit's sky130hd tracks, li1 and met2 at x = 0.23 + 0.46 i, met1 at y = 0.17 + 0.34 j |
| taps | dcs_tap_1 by tapcell at a distance of 14 um, one a row at x = 13.8 um in the core |
| cell gap | 2 sites between cells and from each tap |
| fill | dcs_tap_1 in every gap by filler_placement |

The core origin is a whole number of 0.46 um sites and 0.34 um pitches, so every cell's on-track pin
crossing lands on the block's tracks in both orientations. The flow stops if a row starts off that grid.

The flow places the delay line at fixed positions as it snakes between the rows, then runs detailed_placement and
check_placement. It stops if any row cell lacks the N or the FS orientation. Cells stand two sites
apart because a CDCAL cell's met2 bars span its width. A pin leaves its cell along a met1 lane and
rises to met2 in the gap beside it, where dcs_tap_1 holds no met2. dcs_tap_1 fills the gaps so that
the n-well stays whole along each row.

## 4. Power

VPWR and VPB join the net VPWR, and VGND and VNB join VGND. The met1 rails follow the cells' rails,
0.48 um wide. Straps of met4, 1.60 um wide at a pitch of 9.20 um from x = 2.30 um, join the rails.
Each strap's via stack to a rail has one row of via1 cuts. A full stack would make met2 as wide as the
rail, 0.13 um from the PC and PCBAR bars against the met2 spacing of 0.14 um.

## 5. Routing

Signals route on met1 to met5, global routing first and then the detailed router with seed 1 on one
thread. pc and pcbar reach each CDCAL cell on its met2 bar alone, because the cells' LEF offers no
other shape of PC and PCBAR. They route on met2 and met3.

Each signal pin of a cell has an access point as section 5.2 of the plan defines it. The router lands
on the pin's own met1, or on its li1 through an mcon and the L1M1_PR via's met1 landing clear of the
cell's other nets. From that point a met1 lane of the least width runs to the left or right cell edge,
clear of other nets, in every row orientation. OpenROAD's pin access keeps a point only where a met1
stub of 0.49 um leaves it clear, and inside a CDCAL cell no via1 can rise between the met2 bars on the
tracks that the cell's own wiring leaves free. The lane gives the stub and a way out to the gap.

## 6. Verification

Every `signoff run signoff/decalsize.toml` judges the block in its routed check. That check finds every
row cell in the block as it is now drawn, and runs DRC and LVS on the merged GDS.

benches/block_function.sp simulates the block as Magic extracts it from the merged GDS, with
sinusoidal power clocks at 400 MHz. It samples q at t = (k + 2) T for 16 checked cycles against
levels of 0.8 vdd and 0.2 vdd. A second run parks both clocks at 0 V for four cycles, as in parking Z,
then starts them and samples q from s1's first evaluate on. Its rows are listed below.

| row | figure | limit | corner |
|---|---|---|---|
| block_function_400mhz_tt | function_ok_400mhz | at least 1 | tt |
| block_function_400mhz_ss | function_ok_400mhz | at least 1 | ss |
| block_wake_400mhz_tt | wake_follows_400mhz | at least 1 | tt |
| block_wake_400mhz_ss | wake_follows_400mhz | at least 1 | ss |
| block_margin_400mhz_tt, _ss | function_margin_v_400mhz | printed | tt, ss |

The margin is the least distance of q past its level. q comes from a static inverter and sits at a
rail, so the margin reads 0.2 vdd whenever every cycle is right and says nothing of the CDCAL stages.

The figures of the runs are in reports/block.md.

## 7. Picture

The picture below shows the routed block, drawn from build/block/dcs_block.gds by block/picture.py
in KLayout's batch mode (`make picture`).

![routed dcs_block](block.png)
