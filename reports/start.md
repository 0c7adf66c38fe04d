# Start of dcs_cdcal_buf_1

## 1. Run

The start is the cell of architecture.md section 5.1, the sizes that the sizer begins from. The figures
of section 2 come from benches/cdcal_hold.sp as `signoff run signoff/decalsize.toml` ran it on the
extracted cells of commit 549a65f. The all-minimum figures come from the same bench at commit 1fedbd8,
where the cell was drawn with every device at 0.42/0.15 um, one finger. That netlist is kept as
tests/cases/dcs_case_minimum.cdl. Power clocks are sinusoidal, PC = vdd/2 (1 + sin 2 pi f t), each
output carries 2 fF, and A and A_N swap in hold.

The start's sizes are listed below, with their reasons in the header of cells/dcs_cdcal_buf_1.cdl.

| group | devices | width, um | fingers |
|---|---|---|---|
| pulldown | MN1, MN2 | 0.52 | 1 |
| foot | MN3 | 0.61 | 1 |
| latch | MP1, MP2 | 0.70 | 1 |
| head | MP3 | 0.70 | 2 |

## 2. Start against the all-minimum cell

The table gives the bench's figures for both cells at both corners and both frequencies. A dash is a
figure that the bench does not print there.

| figure | cell | tt 400 MHz | ss 400 MHz | tt 1 GHz | ss 1 GHz | row |
|---|---|---|---|---|---|---|
| lowest held high after a swap, V | minimum | 1.298 | 0.612 | 0.521 | 0.233 | at least 1.10 |
| | start | 1.339 | 1.207 | 1.111 | 0.414 | |
| highest held low after a swap, V | minimum | 0.328 | 0.211 | 0.248 | 0.200 | at most 0.35 |
| | start | 0.322 | 0.245 | 0.262 | 0.231 | |
| swing at the end of evaluate, V | minimum | 1.165 | 0.482 | 0.199 | -0.233 | none |
| | start | 1.146 | 1.089 | 0.966 | -0.034 | |
| outputs match the Verilog model | minimum | 1 | 0 | 0 | 0 | at least 1 |
| | start | 1 | 1 | 1 | 0 | |
| second stage resolves | minimum | 1 | 0 | 0 | 0 | at least 1 |
| | start | 1 | 1 | 0 | 0 | |
| resolve delay, ps | start | 559.3 | 730.0 | 376.5 | - | none |
| energy per cycle, unchanged data, fJ | start | 1.193 | 1.060 | 1.477 | 1.400 | none |
| width, sites | minimum | 10 | | | | |
| | start | 12 | | | | |

The start meets every 400 MHz row at tt and ss. At 1 GHz it meets the held high at tt, misses it at
ss, misses the second stage at both corners, and its outputs miss the Verilog model at ss. Those rows stand in
signoff/pending under keys that name the corner. At ss 1 GHz only 8 of the 14 checked evaluates
resolve, so the bench prints no resolve delay there. signoff's logic check passes with the levels that
reports/held-levels.md states.

## 3. One group at a time

Each row below is the start's CDL with one group moved one step, drawn by `decalsize layout` with the
generator of commit 549a65f and run through benches/cdcal_hold.sp by
`signoff sim signoff/decalsize.toml cdcal_hold` at tt and ss in a copy of the tree. The figures are at
400 MHz.

| variant | sites | wire cost, nm | held high, ss, V | end of evaluate high, ss, V | second-stage least swing, ss, V | held low, tt, V |
|---|---|---|---|---|---|---|
| start | 12 | 31820 | 1.207 | 1.384 | 1.074 | 0.322 |
| MP3 one finger | 11 | 31010 | 1.075 | 1.293 | 0.692 | 0.346 |
| MP1, MP2 0.55 um | 12 | 35645 | 1.161 | 1.381 | 1.066 | 0.374 |
| MN3 0.52 um | 12 | 35315 | 1.198 | 1.382 | 1.073 | 0.369 |
| MN1, MN2 0.42 um | 12 | 31820 | 1.224 | 1.379 | 1.006 | 0.335 |

The head sets the held high at ss. One finger of MP3 leaves the output lower at the end of evaluate
and holds it under the 1.10 V row. The held low at tt is the row with the least margin. At the end of
an evaluate the low output follows PCBAR up until MN3 turns off, near 0.4 V, and the input swap in hold
then couples it down through the gate of MN1 or MN2 and the wiring. How far it is pulled down moves
with the wiring that z3 draws. The narrower latch and the narrower foot were drawn with longer wiring,
and both hold the low over the 0.35 V row. The narrower pull-down holds it 15 mV inside the row and
cuts the second stage's margin at ss.

A first choice of the latch at 0.55 um met every 400 MHz row on the generator of commit 81a866c. The
generator mended for the drc cases of issue 6 drew it with other wiring, and its held low at tt rose
to 0.374 V, so the start moved to the latch of 0.70 um.
