# Start of dcs_cdcal_buf_1

## 1. Run

The start is the cell of architecture.md section 5.1, the sizes that the sizer begins from. The figures
of section 2 come from benches/cdcal_hold.sp as `signoff run signoff/decalsize.toml` ran it on the
extracted cells of commit 549a65f. The all-minimum figures come from the same bench at commit 1fedbd8,
where the cell was drawn with every device at 0.42/0.15 um, one finger. That netlist is kept as
tests/cases/dcs_case_minimum.cdl. Power clocks are sinusoidal, PC = vdd/2 (1 + sin 2 pi f t), each
output carries 2 fF, and A and A_N swap in hold.

The table lists the start's sizes, with their reasons in the header of cells/dcs_cdcal_buf_1.cdl.
The first start was chosen on the hold bench alone, and sections 2 and 3 describe it. It misread the
routed block at ss, and section 4 gives the runs that set the present start, c6. Section 5 records
the candidates that read a chain of the cell at 1 GHz, none of which keeps every row that c6 meets.

| group | devices | first start, fingers x um | present start, fingers x um |
|---|---|---|---|
| pulldown | MN1, MN2 | 1 x 0.52 | 2 x 0.61 |
| foot | MN3 | 1 x 0.61 | 2 x 0.61 |
| latch | MP1, MP2 | 1 x 0.70 | 1 x 0.70 |
| head | MP3 | 2 x 0.70 | 3 x 0.77 |
| width, sites | | 12 | 17 |

## 2. First start against the all-minimum cell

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

## 3. First start, one group at a time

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

## 4. Start for the routed block

On the discrete model's layout the first start reads every checked cycle of the routed block at tt
but misreads 7 of 16 at ss, and its least stage level at ss is 0.064 V against the 1.20 V row
(reports/block.md section 6). The stage that fails is one whose inputs are another stage's held
levels, near 1.2 V and 0.3 V at ss. At the start of its evaluate its latch still holds the last
value, and its pull-down cannot flip the latch within the evaluate. Within the first start's 12 sites
no step of the repair phase raised that level beyond 0.125 V (reports/size-dcs_cdcal_buf_1.md
section 6). Two fingers of pulldown, foot or latch are refuted at 12 sites.

Each candidate row below is one evaluation of `decalsize size dcs_cdcal_buf_1 --cells DIR
--evaluations 1 --workers 1 --most-fingers 4` on a copy of cells/ whose buffer has the sizes of the
row, with the tool of commit 4888011. Every candidate was drawn by `decalsize layout`, extracted by
`signoff extract`, judged by `signoff run --only drc,lvs,logic`, placed and routed in the block and
simulated at tt and ss at 400 MHz. All passed drc and lvs. c17 and c18 ran every default bench with
`--most-fingers 3`. The others ran with `--bench cdcal_hold --bench block_function --bench
cdcal_load --objective cdcal_hold.held_high_min_v_400mhz@tt`, which leaves the sleep bench out.
c5, c6 and c12 then ran `--bench sleep_leakage --bench cdcal_hold --most-fingers 3` with the tool of
commit dbc23bd, and c7's sleep figures are those of the `--most-fingers 3` run of every bench. The
column of withheld sleep figures counts the figures that benches/sleep_leakage.py withholds under the
gmin pair, solution and settle rules of architecture.md section 6, at tt; the first start's count is
that of its sizing runs. The
first start's row is the start row of the repair run of reports/size-dcs_cdcal_buf_1.md section 6. Sizes are fingers x um. The stage levels are the least high
stage levels of the block, whose rows are 1.35 V at tt and 1.20 V at ss. The held low at tt and the
held high at ss are the hold bench's rows, at most 0.35 V and at least 1.10 V. The logic deficit is
the sizer's, the sum of the distances of the failing logic items past their stated levels.

| candidate | pulldown | foot | latch | head | sites | misread tt | misread ss | level tt, V | level ss, V | held low tt, V | held high ss, V | logic deficit, V | sleep figures withheld |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first start | 1x0.52 | 1x0.61 | 1x0.70 | 2x0.70 | 12 | 0 | 7 | 1.506 | 0.064 | 0.346 | 1.171 | 0.135 | 3 |
| c10 | 1x0.61 | 2x0.61 | 1x0.70 | 3x0.70 | 14 | 0 | 3 | 1.484 | 0.166 | 0.363 | 1.148 | 0.564 | not run |
| c9 | 2x0.52 | 2x0.61 | 1x0.70 | 3x0.70 | 16 | 0 | 0 | 1.506 | 1.160 | 0.326 | 1.112 | 0.424 | not run |
| c5 | 2x0.52 | 2x0.61 | 1x0.70 | 3x0.77 | 17 | 0 | 0 | 1.508 | 1.351 | 0.357 | 1.110 | 0.368 | 2 |
| c8 | 2x0.52 | 2x0.61 | 1x0.70 | 4x0.70 | 17 | 0 | 2 | 1.491 | 0.159 | 0.308 | 1.129 | 0.389 | not run |
| c6, present start | 2x0.61 | 2x0.61 | 1x0.70 | 3x0.77 | 17 | 0 | 0 | 1.502 | 1.307 | 0.313 | 1.089 | 0.308 | 0 |
| c7 | 2x0.52 | 2x0.61 | 1x0.77 | 3x0.77 | 17 | 0 | 0 | 1.503 | 1.324 | 0.305 | 1.162 | 0.322 | 3 |
| c12 | 2x0.42 | 2x0.61 | 1x0.77 | 3x0.77 | 17 | 0 | 0 | 1.502 | 1.280 | 0.327 | 1.177 | 0.514 | 3 |
| c13 | 2x0.52 | 1x0.61 | 1x0.77 | 3x0.77 | 15 | 0 | 9 | 1.500 | 0.131 | 0.252 | 1.157 | 0.118 | not run |
| c17 | 2x0.52 | 2x0.52 | 1x0.77 | 3x0.77 | 16 | 0 | 3 | 1.503 | 0.106 | 0.296 | 1.157 | 0.545 | 0 |
| c18 | 2x0.60 | 2x0.61 | 1x0.77 | 3x0.77 | 18 | 0 | 0 | 1.505 | 1.266 | 0.281 | 1.096 | 0.347 | 1 |
| c16 | 2x0.52 | 2x0.61 | 1x0.77 | 4x0.77 | 18 | 0 | 0 | 1.496 | 1.199 | 0.336 | 1.188 | 0.309 | not run |
| c15 | 1x0.61 | 1x0.61 | 2x0.77 | 3x0.77 | 17 | 4 | 8 | 0.124 | 0.001 | 0.297 | 1.238 | 1.337 | not run |

Two fingers of pulldown and foot and three of the head are needed for the block at ss. With one of
them a step weaker (c8, c10, c13, c17) the block misreads again. A latch of two fingers (c15) holds
the old value against the pull-down and misreads at both corners. Five candidates read the block with
the least stage level at ss over its row, c5, c6, c7, c12 and c18. c7 and c12 meet both hold rows,
and c7 was the start until its sleep figures were counted.

c7's parking H with a held 0 and A high settles at tt with Y_N, head and foot at 1.36 V and Y at
0.37 V. In a deck of that state alone, the operating points at gmin 1e-18 to 1e-21 from those levels
stay within 20 mV of them, but at gmin 1e-17 no operating point lies there. A transient of that
state alone from the settled levels at gmin 1e-17 drifts to Y_N at 0.81 V and Y at 0.12 V within
10000 s. The three nodes float in parking H, and the reverse currents of their junctions, about 0.1
to 0.7 fA each, nearly cancel, so a gmin of 1e-17 across each of the 14 junctions of the node moves
it. The pair of section 6 starts at 1e-17, so the figure changes its solution within its first pair
and is withheld, and with it the parking H mean. c18 withholds a parking H figure for the same
reason, with a held 1 and A high. c12 withholds a parking H figure and two chain figures of parking
E whose nodes had not settled, and c5 two chain figures of parking E with no agreeing gmin pair. c6
is the one candidate that reads the block and withholds no sleep figure, and it has the least logic
deficit. It is the start. Its latch of 0.70 um holds the high at ss at 1.089 V, under the 1.10 V
row, and that row stands in signoff/pending.

Every candidate fails signoff's logic check. The failing vector swaps the inputs twice in one hold
with 1 fF on each output. The first swap joins the high output to the foot, which the evaluate left
low, and the second joins the foot, now high, to the low output. In the extracted netlists the foot
carries 2.25 fF of capacitors and 0.74 um2 of drain and source area in c6 (2.29 fF and 0.66 um2 in
c7), against 1.54 fF and 0.50 um2 in the first start, so the shared charge moves both outputs
further. The first start failed the same vector, by less. c6 is the start of the sizer's repair
phase, whose deficit holds the logic deficit with the stage-level margins.

c6 misses other rows. At 400 MHz it misses the held high at ss, and at 1 GHz the held high at tt.
At 1 GHz at ss it misses the held high, the match of its outputs with the model and the second
stage, as c7 and the first start did. Under the block's greatest load with data flipping every
cycle (benches/cdcal_load.sp) it misses the held low at tt and the held high at ss. Those rows stand
in signoff/pending.

The layout of c6 puts the foot on four contact columns in two diffusion strips. MN1 and MN3, both of
0.61 um, abut in one strip with the foot at both ends and between them, and MN2's two fingers share
one foot column in another. The discrete model lowers the count of diffusion contacts and then the
wire, and weighs no node's capacitance, so it does not seek the smaller foot that the logic vector
asks for.

One n strip of seven contacts, Y, foot, Y_N, foot, PCBAR, foot and Y, would hold the whole foot, as
every node of the n row has an even count of fingers. With `--step-rlimit 400000000` the sharing step
that asks for at most 15 contacts at 17 sites ends unsat, and at the default step rlimit it ends
unknown. A probe build of the model, with each fact tagged and checked under assumptions, found the
single n strip unsat at 17, 18 and 20 sites. Its unsat core holds the met1 exit lanes of A and A_N to
a cell edge (reports/layout.md section 5) with the one straight met1 trunk per net. Dropping the lane
of A_N alone gave 14 contacts with the foot in one strip. The lanes are the template's pin access
rule from the block routing trial, not a SKY130 rule, and no block route with shorter stubs has
been run.

## 5. Attempts for a chain at 1 GHz

benches/cdcal_chain.sp runs four extracted cells on alternating phases, each driven by the one
before, with a fifth as load and 2 fF on every output. On c6 at tt at 1 GHz each stage ends its
evaluate lower than the stage that drives it after a flip that follows a run, 1.414, 1.237, 0.535 and
0.235 V in s1 to s4, and s3 and s4 misread 5 of 56 samples. c6's schematic, run by
`signoff sim signoff/decalsize.toml cdcal_chain --corner tt --schematic`, reads every sample with its
least level at 1.594 V, so the extracted capacitance sets the fault. A stage whose input is another
stage's held level, about 1.2 V, flips its latch late in the evaluate, then charges its rising output
through one latch finger, and the head falls with PC before that output is high.

Each candidate below was drawn by `decalsize layout dcs_cdcal_buf_1 --cells DIR` with the tool of
commit 6e33fc2, with `--first-sites N` where the sites column gives it in brackets, extracted by
`signoff extract signoff/decalsize.toml dcs_cdcal_buf_1` and simulated by
`signoff sim signoff/decalsize.toml BENCH --corner C` in a copy of the tree. Candidates that read the
chain were placed and routed in the block by the Makefile's block rules, with the spare sites of
block/flow.tcl raised to 31 (26 for c24), as 13 leave no room for their width. Sizes are fingers x um.
The chain columns are at tt at 1 GHz and count stage samples, of 56, that miss the Verilog model.
The block columns count the cycles, of 16, that q reads wrong. The held high is the hold bench's at ss
at 400 MHz, whose row is 1.10 V. The logic column counts the failing items of signoff's logic check,
of 4. A dash is a figure not run.

| candidate | pulldown | foot | latch | head | sites | chain wrong | chain least level, V | block ss 400 MHz | block tt 1 GHz | held high ss, V | logic items failing |
|---|---|---|---|---|---|---|---|---|---|---|---|
| c6, present start | 2x0.61 | 2x0.61 | 1x0.70 | 3x0.77 | 17 | 5 | 0.235 | 0 | 8 | 1.089 | 4 |
| c19 | 2x0.61 | 2x0.61 | 1x0.77 | 3x0.77 | 18 | 6 | 0.211 | - | - | - | - |
| c20 | 1x0.61 | 2x0.61 | 1x0.70 | 3x0.77 | 15 | 3 | 0.313 | - | - | - | - |
| c7, drawn again | 2x0.52 | 2x0.61 | 1x0.77 | 3x0.77 | 17 | 6 | 0.138 | - | - | - | - |
| c21 | 2x0.61 | 3x0.61 | 1x0.70 | 3x0.77 | 18 | 8 | 0.163 | - | - | - | - |
| c22 | 2x0.61 | 2x0.61 | 1x0.70 | 4x0.77 | 18 | 3 | 0.167 | - | - | - | - |
| c23 | 1x0.61 | 2x0.61 | 1x0.77 | 3x0.77 | 16 | 10 | 0.186 | - | - | - | - |
| c28 | 2x0.61 | 2x0.61 | 2x0.70 | 3x0.77 | 19 | 10 | 0.146 | - | - | - | - |
| c29 | 2x0.61 | 2x0.61 | 2x0.70 | 4x0.77 | 20 | 6 | 0.224 | - | - | - | - |
| c24 | 2x0.61 | 3x0.61 | 2x0.70 | 4x0.77 | (21) | 0 | 1.518 | 3 | 7 | 1.151 | 4 |
| c25 | 2x0.61 | 3x0.61 | 2x0.70 | 5x0.77 | (22) | 0 | 1.445 | 0 | 6 | 1.194 | 2 |
| c25 at 23 sites | 2x0.61 | 3x0.61 | 2x0.70 | 5x0.77 | (23) | 7 | 0.182 | - | - | - | - |
| c26 | 2x0.61 | 4x0.61 | 2x0.70 | 5x0.77 | (23) | 0 | 1.550 | 0 | 4 | 1.083 | 4 |
| c27 | 2x0.61 | 4x0.61 | 2x0.70 | 4x0.77 | (22) | 0 | 1.425 | 0 | 6 | - | - |

Every candidate with one latch finger misreads the chain, whatever its pulldown, foot or head. Two
latch fingers charge the rising output in time only with three or four foot fingers and four or five
head fingers, 15 to 17 fingers in 21 to 23 sites. Those candidates read the chain with their least
level over 1.4 V, but for c25 drawn at 23 sites. Its Y_N carries 3.80 fF of extracted capacitors and
0.80 fF to Y, against 2.30 fF and 0.30 fF at 22 sites. The discrete model lowers diffusion contacts and
wire length and weighs no node's capacitance, so a new layout of the same netlist must be run through
the chain again.

The three attempts are c24, c25 and c26. None keeps every row that c6 meets.

- c24 misreads 3 cycles of the routed block at ss at 400 MHz.
- c25 meets every 400 MHz row of the hold and block benches at tt and ss, and every row of the load
  bench but the held low at tt (0.355 V), which c6 misses too. It holds the high at ss at 400 MHz at
  1.194 V and fails 2 logic items against c6's 4. Its sleep bench at tt, run with ngspice
  outside signoff on the deck that signoff wrote, took 45 min of one core against 5.2 min for c6, where
  signoff stops a run at 30 min. benches/sleep_leakage.py then counts 28 rule errors. Three H states
  moved 1.4 to 2.1 mV over the last decade of step 1 against the bench's 1 mV, and the operating
  points of one H state, the four Z states and three chain states left their parked solution by 0.6
  to 1.8 V.
- c26 holds the high at ss at 400 MHz at 1.083 V, under its row, as its four foot fingers share more
  charge with the held high when the inputs swap. Its sleep bench had not finished after 26 min of
  one core. The chain E group of the sleep deck, which sets c25's time, took 59.6 s alone to 2000 s
  of step 1 on c26, against 46.3 s on c25 and 7.3 s on c6, so c26's bench would run past signoff's
  30 min.

In the routed block at tt at 1 GHz c24 misreads 7 cycles, c25 6, c26 4 and c27 6, against 8 for c6.
The block's stage outputs carry 2.4 to 8.0 fF of extracted capacitors on c25, the cells' own
included, where the chain adds 2 fF to each output beside the cells' own. The stage that drives the
heaviest net ends its evaluate near 1.1 to 1.3 V after a flip, and the next stage does not flip from
that level within the evaluate. In a probe on c26's extracted netlist, with the device widths and
finger counts changed and the wiring left as drawn, the chain with 7 fF in place of 2 fF on every
output misread at least 3 of 56 samples for every size of two or three pulldown, four or five foot
and five to seven head fingers, with two latch fingers of 0.70 or 0.77 um.

The present start therefore stays c6, and chain_function_1ghz_tt and block_function_1ghz_tt stand
unmet in signoff/pending, each with its three attempts in the row's out_of_reach.

Widths 18 to 20 of c25 were refuted and 21 ended unknown within the count of 3,000,000,000, in 633 s
of one core, so the candidates of 15 to 17 fingers were drawn with `--first-sites`, from the width in
brackets in the table.
