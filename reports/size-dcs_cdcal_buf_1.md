# Sizing of dcs_cdcal_buf_1

## 1. Run

The report holds four sizing runs. Sections 1 to 5 give the first, from the first start of
reports/start.md, section 6 a second from the same start that also repairs the routed block, section
7 a third from c7, the first start chosen for the block, and section 8 a fourth from the present
start, c6, which replaced c7 (reports/start.md section 4). reports/size-dcs_cdcal_buf_1.csv is the
fourth run's CSV, and reports/size-dcs_cdcal_buf_1-c7.csv the third's.

The figures of sections 1 to 5 come from one run of `make size` on a fresh clone of commit ab268a2,
which ran `decalsize size dcs_cdcal_buf_1 --out build/size --evaluations 40` with 7 workers on 8
cores. reports/size-dcs_cdcal_buf_1-first.csv is that run's CSV as it wrote it, one row an
evaluation. A run of the
tool of commit a319b84 gave the same CSV, apart from the folder named in the error of evaluation 22.
The all-minimum column of section 4 comes from the same clone's `decalsize size dcs_cdcal_buf_1
--cells build/minimum/cells --out build/minimum --evaluations 1 --workers 1`, a run of its start
alone, where build/minimum/cells held the library's CDL and Verilog files with
tests/cases/dcs_case_minimum.cdl renamed dcs_cdcal_buf_1. The tables of section 4 were printed by
reports/size_tables.py from the run folders.

The run ended with an error at evaluation 22, as section 5.1 of the plan requires of a figure that a
bench withholds, after 24 evaluations. One step was accepted. The run produced no tuned cell, and
cells/dcs_cdcal_buf_1.cdl stayed at the start. Section 9 lists what the runs did not reach.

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

## 7. Run from the start for the routed block

The start of reports/start.md section 4 reads the routed block at tt and ss, so its repair deficit is
its logic deficit alone. A third run of `make size`, on a fresh clone of commit 1f7fe4b, ran
`decalsize size dcs_cdcal_buf_1 --most-fingers 3 --out build/size --evaluations 40` with 7 workers on
8 cores, while other runs shared the machine. The head's three fingers need `--most-fingers 3`. The
run made 12 evaluations in 68 minutes and ended with an error at evaluation 3, after its first poll.
A simulated evaluation took 8 to 23 minutes from the first to the last file of its folder, and a
refuted layout 1 to 2 minutes, while a CI run and signoff runs shared the machine.
reports/size-dcs_cdcal_buf_1-c7.csv is its CSV as it wrote it.

The table gives each evaluation. Sizes are fingers x um of pulldown, foot, latch and head. The stage
level is the block's least at ss, against 1.20 V. The held high at ss and the held low at tt are the
hold bench's 400 MHz rows, at least 1.10 V and at most 0.35 V.

| evaluation | sizes | sites | logic deficit, V | repair deficit, V | stage level ss, V | held high ss, V | held low tt, V | objective, fW | verdict |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2x0.52, 2x0.61, 1x0.77, 3x0.77 | 17 | 0.322 | 0.322 | 1.324 | 1.162 | 0.305 | 7.638 | start |
| 1 | 1x0.52, 2x0.61, 1x0.77, 3x0.77 | 15 | 0.131 | 1.136 | 0.195 | 1.215 | 0.337 | 7.569 | block_function_400mhz_ss fails |
| 2 | 3x0.52, 2x0.61, 1x0.77, 3x0.77 | | | | | | | | refuted up to 17 sites |
| 3 | 2x0.44, 2x0.61, 1x0.77, 3x0.77 | | | | | | | | error, sleep bench |
| 4 | 2x0.60, 2x0.61, 1x0.77, 3x0.77 | | | | | | | | refuted up to 17 sites |
| 5 | 2x0.52, 1x0.61, 1x0.77, 3x0.77 | 15 | 0.118 | 1.187 | 0.131 | 1.157 | 0.252 | 7.494 | held_high_1ghz_tt fails |
| 6 | 2x0.52, 3x0.61, 1x0.77, 3x0.77 | | | | | | | | refuted up to 17 sites |
| 7 | 2x0.52, 2x0.53, 1x0.77, 3x0.77 | 16 | 0.229 | 0.229 | 1.301 | 1.067 | 0.322 | 9.268 | held_high_400mhz_ss fails |
| 8 | 2x0.52, 2x0.61, 2x0.77, 3x0.77 | | | | | | | | refuted up to 17 sites |
| 9 | 2x0.52, 2x0.61, 1x0.69, 3x0.77 | 17 | 0.375 | 0.375 | 1.349 | 1.108 | 0.357 | 7.313 | held_low_400mhz_tt fails |
| 10 | 2x0.52, 2x0.61, 1x0.77, 2x0.77 | 16 | 0.334 | 1.375 | 0.159 | 1.172 | 0.340 | 7.082 | held_high_1ghz_tt fails |
| 11 | 2x0.52, 2x0.61, 1x0.77, 3x0.69 | 16 | 0.372 | 1.456 | 0.116 | 1.106 | 0.322 | 7.288 | held_high_1ghz_tt fails |

Only the narrower foot, evaluation 7, lowered the repair deficit while the block kept its level, from
0.322 V to 0.229 V, and it broke the held high at ss. One finger of pulldown or foot lowered the logic
deficit further, to 0.131 V and 0.118 V, and lost the block at ss. Each step to a third finger of
the pulldown, a third of the foot or a second of the latch was refuted up to 17 sites and rejected.

Evaluation 3, the pulldown at two fingers of 0.44 um, ended the run: step 1 of
benches/sleep_leakage.sp moved a node by 1.436 mV over its last decade, against the 1 mV that
benches/sleep_leakage.py then allowed for the whole run, and the post withheld every figure. The post
now judges the same tolerance per figure. A figure whose nodes moved more than 1 mV is withheld and
counted in rule_errors, and the others stand, so the objective is given whenever its own nodes have
settled. The run has not been made again with that post, and no tuned cell exists.

## 8. Run from the present start

A fourth run, on a fresh clone of commit f2bc8e9, ran `decalsize size dcs_cdcal_buf_1 --most-fingers
3 --out build/size --evaluations 24 --workers 5`, while CI runs and a layout probe shared the 8-core
machine. The count of 24, under the default of 40, bounds the run's length, and with 5 workers the
run made 24 evaluations in 126 minutes and ended by the search's own rule, with no accepted step at
the least width step of 0.01 um. No error ended it. The start fails logic, so the whole run was the
repair phase, and no leakage search ran. reports/size-dcs_cdcal_buf_1.csv is its CSV as it wrote it.

The table gives each evaluation, in the columns of section 7. A deficit that does not fall is the
repair deficit against the start's 0.3075 V.

| evaluation | sizes | sites | logic deficit, V | repair deficit, V | stage level ss, V | held high ss, V | held low tt, V | objective, fW | verdict |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2x0.61, 2x0.61, 1x0.70, 3x0.77 | 17 | 0.307 | 0.307 | 1.258 | 1.089 | 0.313 | 7.344 | start |
| 1 | 1x0.61, 2x0.61, 1x0.70, 3x0.77 | 15 | 0.179 | 0.179 | 1.307 | 1.172 | 0.348 | 7.182 | sleep_rule_errors fails |
| 2 | 3x0.61, 2x0.61, 1x0.70, 3x0.77 | | | | | | | | refuted up to 17 sites |
| 3 | 2x0.53, 2x0.61, 1x0.70, 3x0.77 | 17 | 0.383 | 0.383 | 1.350 | 1.107 | 0.355 | 7.357 | held_low_400mhz_tt fails |
| 4 | 2x0.61, 1x0.61, 1x0.70, 3x0.77 | 15 | 0.053 | 1.172 | 0.081 | 1.108 | 0.261 | 7.294 | second_stage_1ghz_tt fails |
| 5 | 2x0.61, 3x0.61, 1x0.70, 3x0.77 | | | | | | | | refuted up to 17 sites |
| 6 | 2x0.61, 2x0.53, 1x0.70, 3x0.77 | 16 | 0.383 | 0.410 | 1.173 | 1.117 | 0.308 | 7.182 | sleep_rule_errors fails |
| 7 | 2x0.61, 2x0.61, 2x0.70, 3x0.77 | | | | | | | | refuted up to 17 sites |
| 8 | 2x0.61, 2x0.61, 1x0.62, 3x0.77 | 17 | 0.324 | 1.407 | 0.117 | 1.106 | 0.319 | 7.207 | block_function_400mhz_ss fails |
| 9 | 2x0.61, 2x0.61, 1x0.70, 2x0.77 | 16 | 0.287 | 1.433 | 0.054 | 1.126 | 0.311 | 6.770 | second_stage_1ghz_tt fails |
| 10 | 2x0.61, 2x0.61, 1x0.70, 3x0.69 | 16 | 0.324 | 1.430 | 0.094 | 1.102 | 0.317 | 6.938 | block_function_400mhz_ss fails |
| 11 | 2x0.57, 2x0.61, 1x0.70, 3x0.77 | 17 | 0.371 | 0.400 | 1.171 | 1.135 | 0.325 | 7.369 | sleep_rule_errors fails |
| 12 | 2x0.61, 2x0.57, 1x0.70, 3x0.77 | 17 | 0.403 | 1.459 | 0.144 | 1.079 | 0.305 | 7.369 | block_function_400mhz_ss fails |
| 13 | 2x0.61, 2x0.61, 1x0.66, 3x0.77 | 17 | 0.332 | 0.332 | 1.233 | 1.083 | 0.313 | 7.207 | deficit does not fall |
| 14 | 2x0.61, 2x0.61, 1x0.74, 3x0.77 | | | | | | | | refuted up to 17 sites |
| 15 | 2x0.61, 2x0.61, 1x0.70, 3x0.73 | 17 | 0.466 | 0.466 | 1.342 | 1.128 | 0.337 | 7.344 | deficit does not fall |
| 16 | 2x0.59, 2x0.61, 1x0.70, 3x0.77 | 17 | 0.411 | 0.430 | 1.181 | 1.131 | 0.321 | 7.369 | stage_level_400mhz_ss fails |
| 17 | 2x0.61, 2x0.59, 1x0.70, 3x0.77 | 17 | 0.330 | 1.403 | 0.126 | 1.080 | 0.307 | 7.369 | block_function_400mhz_ss fails |
| 18 | 2x0.61, 2x0.61, 1x0.68, 3x0.77 | 17 | 0.321 | 0.321 | 1.246 | 1.086 | 0.313 | 7.232 | deficit does not fall |
| 19 | 2x0.61, 2x0.61, 1x0.72, 3x0.77 | | | | | | | | refuted up to 17 sites |
| 20 | 2x0.61, 2x0.61, 1x0.70, 3x0.75 | 17 | 0.458 | 0.458 | 1.345 | 1.123 | 0.332 | 7.157 | sleep_rule_errors fails |
| 21 | 2x0.60, 2x0.61, 1x0.70, 3x0.77 | 17 | 0.430 | 0.445 | 1.185 | 1.129 | 0.320 | 7.369 | sleep_rule_errors fails |
| 22 | 2x0.61, 2x0.60, 1x0.70, 3x0.77 | 17 | 0.332 | 1.413 | 0.119 | 1.080 | 0.307 | 7.369 | sleep_rule_errors fails |
| 23 | 2x0.61, 2x0.61, 1x0.69, 3x0.77 | 17 | 0.314 | 0.314 | 1.252 | 1.088 | 0.313 | 7.288 | deficit does not fall |

One finger of pulldown, evaluation 1, lowered the repair deficit to 0.179 V, kept the block's level
at ss at 1.307 V and met both hold rows at 400 MHz, but its sleep bench withheld two chain figures
of parking E. The start passes the row that binds the withheld count to 0, so the step was rejected.
There the chain's stage 1, parked in H with a held 0 and A high, moved its Y_N by 0.80 V over the
last decade of step 1, and stage 2's Y by 1.63 V. The verdicts of six of the 19 simulated candidates
name that row. Their sleep benches withheld figures for unsettled nodes, for operating points off
the settled levels, for a change of solution between gmin 1e-17 and 1e-18 in parking H, or for no
agreeing gmin pair in the chains of parking E. One finger of foot, evaluation 4, brought the logic
deficit to 0.053 V, and the block misread at ss. Each step of 0.01 to 0.04 um on the pulldown or the
foot lost a row of the block at ss or the sleep row. Each candidate is drawn and routed in the block
again. Each step to a third finger of pulldown or foot, a second of the latch, or a latch over 0.70
um was refuted up to 17 sites.

## 9. Listed misses

The runs miss the outcomes below, each a row of signoff/pending.

| miss | row of signoff/pending |
|---|---|
| No run wrote a tuned cell. The first two ended with an error at evaluation 22 of 40, the third at evaluation 3 after its first poll, and the fourth, of 24 evaluations, with no accepted step at the least width step. | plan:row:sizing |
| The repair phase did not end in any run, so no leakage search ran and no step was logic-clean. | plan:row:sizing |
| Step 1 of the sleep bench did not settle within 1 mV over its last decade at head 2x0.68 um, 1.052 mV, and at pulldown 2x0.44 um, 1.436 mV. In the fourth run the per-figure rule withheld figures of six candidates, and the row that binds their count rejected them. | plan:row:sleep_settle |
| Simulated evaluations took 171 s to 690 s in the first run, 8 to 23 minutes from the first to the last file of their folders in the third, and 126 minutes for 24 evaluations on 5 workers in the fourth, against the 3 minutes of architecture.md section 8. | plan:row:sizing |
| The present start, c6, fails four logic items, tt and ss, Y and Y_N, after one or two input swaps in one hold. | decalsize:logic:dcs_cdcal_buf_1/tt/verilog/Y and the three beside it |
