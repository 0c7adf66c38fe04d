# Layout runs

## 1. Run

The figures of sections 2 and 3 come from `make -j8 all` with the generator of commit a77539b, on an
8-core machine that other jobs shared, where each `decalsize layout` call runs z3 on one thread with
seed 1. The rlimit is 1,000,000,000 for each width and 20,000,000 for each of at most 8 wire-shortening
steps. The elapsed time is the shell's for the whole `make all`, the tool's build included.

## 2. Results

The table lists each cell's width against the lower bound computed outside z3.

| cell | lower bound | widths refuted | width found | wire cost | shortening steps |
|---|---|---|---|---|---|
| dcs_tap_1 | fixed | none | 1 site | none | none |
| dcs_inv_1 | 3 sites | none | 3 sites | 4605 nm | 8 |
| dcs_cdcal_buf_1 | 9 sites | 9, 10, 11 | 12 sites | 32470 nm | 0 |

`make all` took 55 s, nearly all of it in dcs_cdcal_buf_1 at its start sizes (reports/start.md),
within the plan's budget of 60 s for one central cell on one core. The all-minimum buffer,
tests/cases/dcs_case_minimum.cdl, fits 11 sites in 66 s, one site more than before the pin access of
section 5. z3 runs with its older arithmetic solver (smt.arith.solver 2). The buffer's shortening steps
found no shorter wiring within their rlimit.

## 3. Bounds

The lower bound is the greatest of three counts. Only fingers of one width abut, so each diffusion row
needs one slot per finger and two more per break between its Euler chains, counted for each width on
its own. Where no column may stack an n and a p gate contact, as in dcs_cdcal_buf_1 whose
widest fingers sum to 1.31 um against 0.835 um, n and p fingers need columns of their own unless they share a gate
net. The gate contacts of two nets then stand 575 nm apart on the routing grid, and six nets need 9
sites. A branch may run on li1 or, from an mcon at its terminal, on met1. The width between the bound
and the width found failed on the li1 spacing. A trial with the li1 spacing constraints removed, before
the met1 branches were added, fitted the buffer at 9 sites.

The bound leaves out the rule that keeps shapes of one net apart or merged at the least width, and the
crossed gate contact levels of cells with Wn + Wp over 1.315 um. On the spread of section 4.3 it fell 3
to 7 sites short of the width found, and z3 refutes each width between in turn.

## 4. Layout test cases

### 4.1 Cases

The layout test cases hold the netlist of dcs_cdcal_buf_1 at sizes where the generator drew drc errors
or drew nothing. Each is a CDL in tests/cases named dcs_case_*. `make cases` generates their views under
build/cases and judges them beside dcs_tap_1 with `signoff run signoff/cases.toml --only drc,lvs`. A
case whose views fail to generate is left without them, and signoff judges it missing. No library or
block takes the cases.

The figures of sections 4.2 and 4.3 come from `decalsize layout` calls of the generator of commit
c2663cb, two or three side by side on the shared machine, with z3 as in section 1. The solve time is
each call's wall time. The drc and lvs verdicts come from signoff's cases configuration on the views of
those calls, and `make cases` at the commit that holds this report repeated them (section 4.4).

### 4.2 Cases of issue 6

The five cases below came with issue 6. The generator of commit 1fedbd8 reproduced each error at the
place that the issue gave, and its width is listed beside the new one. Sizes are finger widths in um,
with x2 for two fingers.

| case | n fingers | p fingers | drc at 1fedbd8 | sites at 1fedbd8 | sites | lower bound | solve time | drc |
|---|---|---|---|---|---|---|---|---|
| dcs_case_trial | MN1, MN2 0.52, MN3 0.52 x2 | MP1, MP2 0.77, MP3 0.77 x2 | licon.2 at (0.92, 1.042) | 13 | 13 | 10 | 170 s | clean |
| dcs_case_poly4 | MN1 0.42 x2, MN2 0.42, MN3 0.61 x2 | MP1 0.65, MP2 0.65 x2, MP3 0.42 x2 | poly.4 at (2.412, 0.75) | 14 | 15 | 12 | 395 s | clean |
| dcs_case_licon_poly4 | MN1 0.47, MN2 0.42, MN3 0.42 x2 | MP1, MP2 0.55, MP3 0.42 | licon.2 at (1.38, 1.127), poly.4 at (1.727, 0.68) | 11 | 12 | 9 | 80 s | clean |
| dcs_case_met1_inner | MN1 0.52, MN2 0.61, MN3 0.47 | MP1 0.55 x2, MP2 0.65, MP3 0.55 | met1.4 at (0.475, 0.595) | 12 | 12 | 9 | 61 s | clean |
| dcs_case_met1_edge | MN1 0.42 x2, MN2 0.47, MN3 0.47 | MP1 0.55, MP2 0.55 x2, MP3 0.42 | met1.4 at (4.6, 1.955) | 12 | 13 | 10 | 200 s | clean |

The causes and the rules that mend them are listed below. doc/cells.md states each rule.

| rule | cause | mend in the model |
|---|---|---|
| licon.2 | two gate contacts of one net stood 60 nm apart, as only contacts of two nets were kept apart | any two gate contacts coincide or stand 340 nm apart between centres |
| poly.4 | fingers of unequal width abutted, and the wider diffusion ran 10 nm beside the narrower gate | only fingers of one width abut; the lower bound counts chains for each width |
| met1.4 | a met1 branch whose trunk lay on its mcon's own track ended flush with the mcon | the branch spans the full pad round the mcon and the trunk's width |
| poly.1a, li.1 | the notch filling merged two shapes of one net across a gap, over an overlap under the least width (75 nm of poly on dcs_case_spread_16) | shapes of one net keep the spacing or overlap by the least width, on poly, li1 and met1 |
| none, refused | Wn + Wp over 1.315 um left no gate contact level between the widest fingers | each gate contact clears the fingers within one n slot and two p slots of its column |

poly.1a and li.1 came up on the spread and on dcs_case_poly4 after the first three mends. The refusal
came up on the spread, where ten of fifteen points were refused before the last mend. Three cases take
one site more than at commit 1fedbd8, which is the cost of the rule on shapes of one net. That rule is
stated pair by pair, so it also refuses two shapes whose narrow overlap a third shape of the net covers.

### 4.3 Spread of sizes

The spread below covers the four groups of the buffer at one and two fingers of the least and greatest
widths, n 0.42 and 0.61 um and p 0.42 and 0.77 um. Its 15 points are an orthogonal array of strength 2,
so every pair of two groups' choices occurs once. The sixteenth point, every device at 0.42 um and one
finger, is tests/cases/dcs_case_minimum.cdl, the buffer as first committed, which make cases judges
with the others. The devices of a group share their sizes.

| case | pulldown | foot | latch | head | sites | lower bound | solve time | drc |
|---|---|---|---|---|---|---|---|---|
| dcs_case_spread_02 | 0.42 | 0.61 | 0.77 | 0.42 x2 | 12 | 9 | 57 s | clean |
| dcs_case_spread_03 | 0.42 | 0.42 x2 | 0.42 x2 | 0.77 x2 | 17 | 12 | 604 s | clean |
| dcs_case_spread_04 | 0.42 | 0.61 x2 | 0.77 x2 | 0.77 | 16 | 11 | 261 s | clean |
| dcs_case_spread_05 | 0.61 | 0.42 | 0.77 | 0.77 | 13 | 9 | 75 s | clean |
| dcs_case_spread_06 | 0.61 | 0.61 | 0.42 | 0.77 x2 | 13 | 9 | 63 s | clean |
| dcs_case_spread_07 | 0.61 | 0.42 x2 | 0.77 x2 | 0.42 x2 | 17 | 12 | 400 s | clean |
| dcs_case_spread_08 | 0.61 | 0.61 x2 | 0.42 x2 | 0.42 | 14 | 11 | 360 s | clean |
| dcs_case_spread_09 | 0.42 x2 | 0.42 | 0.42 x2 | 0.42 x2 | none, unknown at 15 | 13 | 621 s | no layout |
| dcs_case_spread_10 | 0.42 x2 | 0.61 | 0.77 x2 | 0.42 | 16 | 12 | 513 s | clean |
| dcs_case_spread_11 | 0.42 x2 | 0.42 x2 | 0.42 | 0.77 | 15 | 11 | 402 s | clean |
| dcs_case_spread_12 | 0.42 x2 | 0.61 x2 | 0.77 | 0.77 x2 | none, unknown at 17 | 12 | 570 s | no layout |
| dcs_case_spread_13 | 0.61 x2 | 0.42 | 0.77 x2 | 0.77 x2 | none, unknown at 19 | 13 | 567 s | no layout |
| dcs_case_spread_14 | 0.61 x2 | 0.61 | 0.42 x2 | 0.77 | none, unknown at 16 | 12 | 448 s | no layout |
| dcs_case_spread_15 | 0.61 x2 | 0.42 x2 | 0.77 | 0.42 | 18 | 11 | 512 s | clean |
| dcs_case_spread_16 | 0.61 x2 | 0.61 x2 | 0.42 | 0.42 x2 | none, unknown at 15 | 12 | 480 s | no layout |

Every layout drawn is drc-clean and lvs-matched. Five points were drawn by no width: z3 refuted the
widths from the bound upward and then gave unknown within the rlimit, so the call failed, as it must.
They stay as cases, and make cases judges them missing. They are both points of 11 fingers and three
of the six points of 10 fingers.

### 4.4 make cases

`make -j8 cases` from an empty build/cases with the generator of commit a77539b and the access
finder of commit 4221f1f, on the 8-core machine, took 7 min 34 s of wall time and 36.9 min of CPU
time. CI runs it with one job per core. The widths and verdicts are listed below.

| cells | sites | drc | lvs |
|---|---|---|---|
| dcs_tap_1 | 1 | pass | pass |
| dcs_case_minimum | 11 | pass | pass |
| dcs_case_trial | 14 | pass | pass |
| dcs_case_licon_poly4 | 12 | pass | pass |
| dcs_case_met1_inner | 12 | pass | pass |
| dcs_case_met1_edge | 13 | pass | pass |
| dcs_case_poly4 | none, unknown at 16 | fail, no views | fail, no views |
| dcs_case_spread_09, 12, 13, 14 and 16 | none, unknown at 14, 17, 19, 16 and 15 | fail, no views | fail, no views |

Before pin access the generator drew dcs_case_poly4 at 15 sites. With the access points z3 refutes 12
to 15 sites and gives unknown at 16 within its rlimit. dcs_case_trial and dcs_case_met1_edge take one
site more than in section 4.2. The cases without views stand in signoff/pending, so
`signoff run signoff/cases.toml --only drc,lvs` ends SIGNOFF PARTIAL with drc and lvs open, and exit
0. The plan's budget for the layout cases is 5 minutes. Each call that ends in unknown spends several
minutes before it fails, so the cases stage overruns that budget until the model is faster.

## 5. Pin access

Each signal pin on li1 gets an access point that OpenROAD's detailed router can use, in every row
orientation (N, FS, FN and S). The z3 model states it, and `decalsize layout` finds it again on the
drawn cell (src/layout/access.cpp) and stops with an error before it writes the views if any pin has
none. The conditions are listed below.

| condition | figure |
|---|---|
| place | a crossing of x = 0.23 + 0.46 i and y = 0.17 + 0.34 j on the pin's li1 bar |
| landing | the pin's own met1 under the point, or an mcon wholly on the pin's li1 whose L1M1_PR met1 (0.29 x 0.23 um) keeps 0.14 um from other nets' met1 |
| mcon | 0.19 um from other nets' mcons, and from the pin's own unless the two coincide |
| exit | a met1 lane 0.14 um wide from the point to the left or right cell edge, 0.14 um from other nets' met1, the rails included |

The exit follows a trial on branch flow of this issue, in which LEF copies with met1 removed around a
pin were routed. OpenROAD kept an li1 access point only where a met1 stub 0.49 um long left it clear of
other nets. A stub alone led into met1 that no route could leave, because inside a CDCAL cell via1
has room between the met2 bars only at y = 1.19 um and the cell's wiring fills that track. Two runs of
the block with 0.49 um stubs and the cells abutting ended the detailed router's iterations with 14 and
13 violations. The block with lanes to the cell edges and the cells two sites apart routed with none
(reports/block.md). Stubs with gaps, and lanes with abutting cells, were not run.

The model puts the pin's bar on any track that an li1 branch or contact of its net crosses, no longer
only on the net's trunk track. PC and PCBAR are not signal pins here. Their LEF offers the met2 bar
alone and lists their li1 and met1 as obstructions, so that a router never drops a via1 beside the
cell's own. A router via1 that overlapped the cell's via1 on PC's met1 gave KLayout's via.1a_b in the
first routed block.

The ctest cases are listed below.

| case | shows |
|---|---|
| access_point_spacing | other-net met1 and mcon at the spacing from the landing and mcon, then 5 nm in, on each side, and own met1 and mcon |
| access_point_lane | other-net met1 at the spacing above and below the lane, then 5 nm in |
| access_point_orientations | the point moves with the cell in N, FS, FN and S and stays on the tracks |
| access_point_bad_input | an unknown pin, a width off the site grid and a pin with no point fail |
| trial_pin_blocked | pin A and the met1 over it as the trial block's LEF gave them: no point |
| pin_access_minimum | the all-minimum buffer: every pin has a point in every orientation |
