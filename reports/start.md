# Start of dcs_cdcal_buf_1

## 1. Run

The start is the cell of architecture.md section 5.1, the sizes that the sizer begins from. The figures
of section 2 come from benches/cdcal_hold.sp as `signoff run signoff/decalsize.toml` ran it on the
extracted cells of commit fadb5fd. The all-minimum figures come from the same bench at commit 1fedbd8,
where the cell was drawn with every device at 0.42/0.15 um, one finger. That netlist is kept as
tests/cases/dcs_case_minimum.cdl. Power clocks are sinusoidal, PC = vdd/2 (1 + sin 2 pi f t), each
output carries 2 fF, and A and A_N swap in hold.

The start's sizes are listed below, with their reasons in the header of cells/dcs_cdcal_buf_1.cdl.

| group | devices | width, um | fingers |
|---|---|---|---|
| pulldown | MN1, MN2 | 0.52 | 1 |
| foot | MN3 | 0.61 | 1 |
| latch | MP1, MP2 | 0.55 | 1 |
| head | MP3 | 0.70 | 2 |

## 2. Start against the all-minimum cell

The table gives the bench's figures for both cells at both corners and both frequencies. A dash is a
figure that the bench does not print there.

| figure | cell | tt 400 MHz | ss 400 MHz | tt 1 GHz | ss 1 GHz | row |
|---|---|---|---|---|---|---|
| lowest held high after a swap, V | minimum | 1.298 | 0.612 | 0.521 | 0.233 | at least 1.10 |
| | start | 1.327 | 1.171 | 0.978 | 0.415 | |
| highest held low after a swap, V | minimum | 0.328 | 0.211 | 0.248 | 0.200 | at most 0.35 |
| | start | 0.321 | 0.232 | 0.251 | 0.212 | |
| swing at the end of evaluate, V | minimum | 1.165 | 0.482 | 0.199 | -0.233 | none |
| | start | 1.155 | 1.076 | 0.849 | -0.032 | |
| outputs match the Verilog model | minimum | 1 | 0 | 0 | 0 | at least 1 |
| | start | 1 | 1 | 1 | 0 | |
| second stage resolves | minimum | 1 | 0 | 0 | 0 | at least 1 |
| | start | 1 | 1 | 0 | 0 | |
| resolve delay, ps | start | 569.7 | 747.6 | 392.3 | - | none |
| energy per cycle, unchanged data, fJ | start | 1.322 | 1.154 | 1.602 | 1.792 | none |
| width, sites | minimum | 10 | | | | |
| | start | 11 | | | | |

The start meets every 400 MHz row at tt and ss. At 1 GHz it misses the held high at both corners and
the second stage at both corners, and its outputs miss the Verilog model at ss. Those rows stand in
signoff/pending under keys that name the corner. At ss 1 GHz only 8 of the 14 checked evaluates
resolve, so the bench prints no resolve delay there. signoff's logic check passes with the levels that
reports/held-levels.md states.

## 3. One group at a time

Each row below is the start's CDL with one group moved one step, drawn by `decalsize layout` at commit
81a866c (the generator of section 2) and run through benches/cdcal_hold.sp by
`signoff run signoff/decalsize.toml --only lvs,spec` in a copy of the tree. The figures are at
400 MHz.

| variant | sites | held high, ss, V | end of evaluate high, ss, V | second-stage swing, ss, V | held low, tt, V |
|---|---|---|---|---|---|
| start | 11 | 1.171 | 1.375 | 1.062 | 0.321 |
| MP3 one finger | 11 | 1.080 | 1.305 | 0.921 | 0.342 |
| MP1, MP2 0.42 um | 11 | 1.091 | 1.327 | 0.988 | 0.325 |
| MP1, MP2 0.70 um | 12 | 1.170 | not kept | 1.065 | 0.319 |
| MN3 0.52 um | 11 | 1.153 | 1.343 | 0.975 | 0.317 |
| MN1, MN2 0.42 um | 11 | 1.191 | 1.369 | 0.971 | 0.336 |

The head and the latch set the held high at ss. One finger of MP3, or a latch of 0.42 um, leaves the
output lower at the end of evaluate and holds it under the 1.10 V row. A latch of 0.70 um gains nothing
over 0.55 um. The foot and the pull-down set the second stage's margin at ss, which falls by about
0.09 V at the narrower width. The narrower pull-down also raises the held low at tt to within 14 mV of
the 0.35 V row.

## 4. Drawing limit

An n finger of 0.61 um beside a p finger of 0.77 um cannot be drawn. The generator needs a gate
contact level in the middle band, which leaves room only where Wn + Wp <= 1.315 um. A trial of
MN3 at 0.61 um with MP3 at 0.77 um ended with "the widest n and p fingers leave no room for a gate
contact". The start keeps every p finger at 0.70 um or less for that reason. signoff/pending holds the
limit under plan:layout:widest_fingers, and the ctest case widest_fingers_accepted fails on it as a
listed miss.
