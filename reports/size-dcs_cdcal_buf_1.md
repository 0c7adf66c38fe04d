# Sizing of dcs_cdcal_buf_1

## 1. Run

The figures below come from one run of `make size` on a fresh clone of commit ab268a2, which ran
`decalsize size dcs_cdcal_buf_1 --out build/size --evaluations 40` with 7 workers on 8 cores.
reports/size-dcs_cdcal_buf_1.csv is that run's CSV as it wrote it, one row an evaluation. A run of the
tool of commit a319b84 gave the same CSV, apart from the folder named in the error of evaluation 22.
The all-minimum column of section 4 comes from the same clone's `decalsize size dcs_cdcal_buf_1
--cells build/minimum/cells --out build/minimum --evaluations 1 --workers 1`, a run of its start
alone, where build/minimum/cells held the library's CDL and Verilog files with
tests/cases/dcs_case_minimum.cdl renamed dcs_cdcal_buf_1. The tables of section 4 were printed by
reports/size_tables.py from the run folders.

The run ended with an error at evaluation 22, as section 5.1 of the plan requires of a figure that a
bench withholds, after 24 evaluations. One step was accepted. The run produced no tuned cell, and
cells/dcs_cdcal_buf_1.cdl stays at the start. Section 6 gives a second run that also repairs the
routed block, and section 7 lists what the runs did not reach.

## 2. Search

The sizer tunes the width groups of the CDL's .GROUP lines. Each group has two coordinates, its
finger count and its finger width, and every device of a group takes the group's values. The limits of
the coordinates are listed below.

| coordinate | least | greatest | step |
|---|---|---|---|
| finger width, n groups | 0.42 um | 0.61 um | 0.08 um, halved to 0.01 um |
| finger width, p groups | 0.42 um | 0.77 um | 0.08 um, halved to 0.01 um |
| finger count | 1 | 2 (`--most-fingers`) | 1 |

The greatest widths are the template's largest finger of each half, 0.615 um and 0.775 um, on the
0.01 um grid. Two fingers are the most that the layout study of reports/layout.md section 7 drew
for every group of this cell.

Each poll takes every untried neighbour of the incumbent in a fixed order: the groups in the order
of the .GROUP lines, for each the finger count and then the width, each down and then up. The
neighbours are evaluated side by side, a worker each, and the search moves to the accepted one of
least score, or halves the width step when none is accepted. It stops when the count of evaluations
is spent, the start included, or when no step is accepted at the least width step. The result of a
run does not depend on the worker count, because every poll is evaluated whole before one is chosen.

The search has two phases. A start that fails signoff's logic check, or a row that a margin figure
stands for, is first repaired. The repair phase lowers the repair deficit. Its first part is the logic
deficit, the sum over the failing logic items of the distance of the printed level past the stated
level, 0.5 mV at least for an item printed at its level. Its second part is the distance under 0 of
each margin figure that `--margin` names, the block's least stage level less 0.75 vdd at tt and at ss
by default (section 6). The run of section 1 had no margin figure. A repair step is
accepted when drc and lvs pass, the area meets its bound, every row that the incumbent passes still
passes, and the deficit falls. The repaired cell starts the leakage search, and its worst delay and
area become the bounds. A leakage step is accepted only under the rules of architecture.md section
5.1: drc, lvs and logic pass, the cell resolves at every corner and frequency at which its start
resolves, the worst delay and the area meet their bounds, every row that the start passes still
passes, and the objective falls.

## 3. Evaluations

Each evaluation runs in a folder of its own, build/size/dcs_cdcal_buf_1/eNN. It writes the resized
CDL, runs `decalsize layout` with the start's width as the widest, `signoff extract`, and
`signoff run --only drc,lvs,logic` on a configuration written for the candidate with the levels of
signoff/decalsize.toml. It then runs ngspice on benches/cdcal_hold.sp at tt and ss and on
benches/sleep_leakage.sp at tt, with its post script, on the candidate's extracted netlist. The deck
header names the kit's models of the corner as signoff's own runs do.

The candidate keeps the cell name dcs_cdcal_buf_1 in its own folder, where architecture.md section
5.1 gives each worker a cell name of its own. signoff's logic check draws its sequence of vectors from
the cell's name. Under the name dcs_cdcal_buf_1_e00 the start passed logic, and under its own name the
same layout fails tt/verilog/Y_N and ss/verilog/Y. A candidate judged under another name would be
judged by another check.

The objective is sleep_leakage.buffer_leakage_z_w at tt, the cell's leakage in parking Z as a block
sees it. The figures of parkings E and H with the inputs at the rails, the energy per cycle and the
held levels are written beside it. A row is a [[spec]] row of signoff/decalsize.limits.toml on the
benches that the sizer runs, and not a stretch row, at one corner. In the run of section 1 a simulated
evaluation took from 171 s to 690 s of wall time, from its CDL to its last figure, while seven ran side
by side and other runs shared the machine, and a refuted layout from 20 s to 38 s. The run took 34
minutes.

## 4. Results

The table gives the figures of the all-minimum cell, the start and the one accepted step, evaluation
17. A dash is a figure that the bench does not print there, a resolve delay where an evaluate does not
resolve, or the parking H figure that the gmin rule withheld for evaluation 17.

| figure | corner | frequency | all-minimum | start | evaluation 17 |
|---|---|---|---|---|---|
| sizes, pulldown, foot, latch, head | | | 1x0.42, 1x0.42, 1x0.42, 1x0.42 | 1x0.52, 1x0.61, 1x0.70, 2x0.70 | 1x0.50, 1x0.61, 1x0.70, 2x0.70 |
| leakage in parking Z, the objective, fW | tt | sleep | 4.909 | 6.695 | 6.695 |
| leakage in parking E, pW | tt | sleep | 4.108 | 2.720 | 2.709 |
| leakage in parking H, pW | tt | sleep | 4.054 | 5.189 | - |
| resolve delay, ps | tt | 400 MHz | 714.9 | 548.7 | 548.0 |
| resolve delay, ps | tt | 1 GHz | - | 355.8 | 355.5 |
| resolve delay, ps | ss | 400 MHz | - | 711.5 | 712.1 |
| worst delay, ps | | | 714.9 | 711.5 | 712.1 |
| energy per cycle, unchanged data, fJ | tt | 400 MHz | 1.007 | 1.277 | 1.270 |
| energy per cycle, unchanged data, fJ | tt | 1 GHz | 1.923 | 1.570 | 1.562 |
| energy per cycle, unchanged data, fJ | ss | 400 MHz | 0.862 | 1.133 | 1.128 |
| energy per cycle, unchanged data, fJ | ss | 1 GHz | 2.686 | 1.486 | 1.469 |
| lowest held high after a swap, V | tt | 1 GHz | 0.571 | 1.107 | 1.113 |
| highest held low after a swap, V | tt | 400 MHz | 0.374 | 0.345 | 0.348 |
| logic deficit, V | | | 0.087 | 0.135 | 0.122 |
| width, um | | | 5.06 | 5.52 | 5.52 |
| area, um2 | | | 12.043 | 13.138 | 13.138 |
| evaluations | | | 1 | 24 in the run | |

The start resolves at tt 400 MHz, tt 1 GHz and ss 400 MHz, so its worst delay of 711.5 ps at ss
400 MHz is the delay bound, and its 12 sites, 13.138 um2, the area bound. The all-minimum cell fails
the rows at ss 400 MHz and misses the start's held low at tt 400 MHz.

## 5. Course of the run

The start fails logic, with a deficit of 0.135 V, so the run began in the repair phase. Its rows hold
two with little room. The held high at tt 1 GHz is 1.107 V against 1.10 V, and the held low at tt
400 MHz is 0.345 V against 0.35 V. The table below lists the evaluations by the reason each was
rejected.

| reason | evaluations |
|---|---|
| a second finger, refuted up to 12 sites | 1, 4, 6, 16 (head 2x0.74), 23 (head 2x0.72) |
| held_high_1ghz_tt fails | 3, 5, 7, 8, 9, 11, 12, 13, 15, 19, 20 |
| held_low_400mhz_tt fails | 2, 10, 14, 21 |
| logic deficit does not fall | 18 |

Every step that lowered the objective shrank the foot, the latch or the head, and each of them broke
the held high at tt 1 GHz. The objective does not move with the pulldown, from 0.44 um to 0.60 um. The
one accepted step, the pulldown at 0.50 um, lowered the deficit to 0.122 V. Evaluation 22, the head at
two fingers of 0.68 um, ended the run: step 1 of benches/sleep_leakage.sp moved a node by 1.052 mV over
its last decade, against the 1 mV that benches/sleep_leakage.py allows, and the post script withheld
every figure.

## 6. Repair run on the routed block

A second run of `make size`, on a fresh clone of commit 2ef3b3d, ran
`decalsize size dcs_cdcal_buf_1 --out build/size --evaluations 40` with 7 workers on 8 cores. At that
commit the sizer's default benches add benches/block_function.sp and benches/cdcal_load.sp, and each
evaluation places, routes and extracts the block with the candidate before it simulates. The repair
deficit then adds, at tt and at ss, the distance of the block's least stage level under 0.75 vdd to the
logic deficit. reports/size-dcs_cdcal_buf_1-repair.csv is that run's CSV as it wrote it. The run took
41 minutes.

The table gives the figures of the block that the run adds, for the start and the one accepted step.

| figure | start | evaluation 17 |
|---|---|---|
| repair deficit, V | 1.271 | 1.197 |
| logic deficit, V | 0.135 | 0.122 |
| least stage level at tt, V | 1.506 | 1.505 |
| least stage level at ss, V | 0.064 | 0.125 |
| block cycles wrong of 16, tt | 0 | 0 |
| block cycles wrong of 16, ss | 7 | 7 |

The run took the course of section 5, step for step. The same evaluations were refuted, broke
held_high_1ghz_tt or held_low_400mhz_tt, and were rejected, the pulldown at 0.50 um was accepted, and
evaluation 22 ended the run on the same sleep-bench error. The block's rows at ss gave no step a
direction that the start's rows allowed. The least stage level at ss rose with the pulldown at 0.44 um,
to 0.173 V, and with the latch at 0.72 um, to 0.115 V, and each of those steps broke the held low at
tt 400 MHz. Every row of the block at ss stays in signoff/pending, and no leakage search ran.

## 7. Listed misses

The run misses the outcomes below, each a row of signoff/pending.

| miss | row of signoff/pending |
|---|---|
| The run ended with an error at evaluation 22 of 40, and wrote no tuned cell. | plan:row:sizing |
| The repair phase did not end, so no leakage search ran and no step was logic-clean. | plan:row:sizing |
| Step 1 of the sleep bench does not settle within 1 mV over its last decade at head 2x0.68 um, 1.052 mV. | plan:row:sleep_settle |
| Simulated evaluations took 171 s to 690 s against the 3 minutes of architecture.md section 8. | plan:row:sizing |
| The start's logic items, tt/verilog/Y_N and ss/verilog/Y, still fail. | decalsize:logic:dcs_cdcal_buf_1/tt/verilog/Y_N and /ss/verilog/Y |
| The repair run of section 6 left the block misreading 7 of 16 cycles at ss. | decalsize:spec:block_function_400mhz_ss, stage_level_400mhz_ss and the rows beside them |
