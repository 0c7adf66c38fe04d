# Layout runs

Sections 1 to 6 record the geometric layout model, which the discrete model of sections 7 and 8
replaced. Their figures are of that model.

## 1. Run

The figures of sections 2, 3, 4.4 and 6 come from `reports/layout_study.py` with the generator of
commit 7246aa4, on an 8-core machine shared with other jobs, six calls side by side. Each
`decalsize layout` call runs z3 on one thread with seed 1. The rlimit is 1,000,000,000 for each width
and 20,000,000 for each of at most 8 sharing steps and 8 wire-shortening steps. The time given is the
call's user CPU time, which for one thread is its time on one core. The figures before this model
come from the same script with the generator of commit 3f0705c, three calls side by side. The CSV
files are reports/layout-study.csv and reports/layout-study-3f0705c.csv. The generator of commit
3f0705c prints no rlimit, and the script of that run wrote 0 in the fit_rlimit column for it; that
column of the 3f0705c file holds no figure. The script now leaves it empty.

## 2. Results

The table lists each cell's width against the lower bound computed outside z3.

| cell | lower bound | widths refuted | width found | time | before, 3f0705c | shared nodes | nodes not shared |
|---|---|---|---|---|---|---|---|
| dcs_tap_1 | fixed | none | 1 site | none | 1 site | none | none |
| dcs_inv_1 | 3 sites | none | 3 sites | 0.7 s | 3 sites | none | none |
| dcs_cdcal_buf_1 | 9 sites | 9, 10, 11 | 12 sites | 45.6 s | 12 sites | head (p) | foot (n), PC (p) |

dcs_cdcal_buf_1 took 45.6 s of one core against the plan's 60 s, and its width is unchanged. Its
sharing and wire-shortening steps found nothing within their rlimit. A node is shareable where two or
more fingers of one row meet at it, and shared where two of them meet at one diffusion contact or
through a bridge (section 6.4). The .mag header lists each shareable node under SHARE.

The buffer's start c7 (reports/start.md section 4), drawn by `make all` at commit 1f7fe4b on the
same 8-core machine, has 11 fingers. Its lower bound is 13 sites, 13 to 16 sites were refuted and
17 fit. The call spent 438 million of its count of 3,000 million in 91.8 s of one core. Its sharing and
wire-shortening steps found nothing within their rlimit, and the wire cost is 59305 nm.

The present start c6, with the pulldown at 0.61 um and the latch at 0.70 um, drawn by `decalsize
layout dcs_cdcal_buf_1` with the tool of commit 6ae25e1 while other runs shared the machine, also has
11 fingers. Its lower bound is 13 sites, 13 to 16 sites were refuted and 17 fit. The call spent 737
million of its count in 146.2 s of one core. One sharing step lowered the diffusion contacts to 16,
and the wire cost is 51190 nm after no shortening step.

## 3. Bounds

The lower bound is the greatest of three counts. Each diffusion row needs one slot per finger, one more
for each join between Euler chains of fingers that meet at a node of the row, and two more for each
break between parts of the row that share no node. The chains are counted for each width on its own,
as only fingers of one width abut, and chains of two widths join through a bridge of one empty slot
(section 6.4). Where no column may stack an n and a p gate contact, as in dcs_cdcal_buf_1 whose
widest fingers sum to 1.31 um against 0.835 um, n and p fingers need columns of their own unless they
share a gate net. The gate contacts of two nets then stand 575 nm apart on the routing grid, and six
nets need 9 sites.

The bound leaves out the routing and the pin access. On the buffer at its start sizes the placement
with its gate contacts refutes 9 sites before routing is tried, and in the trials of section 6.1 met1
refuted 10 and 11. The two points of the spread that are drawn lie 4 and 6 sites over the bound
(section 6.3).

## 4. Layout test cases

### 4.1 Cases

The layout test cases hold the netlist of dcs_cdcal_buf_1 at sizes where the generator drew drc errors
or drew nothing, and four cells of the model's speed study in section 6: dcs_case_bridge,
dcs_case_unique, dcs_case_majority and dcs_case_buf_two. Each is a CDL in tests/cases named dcs_case_*. `make cases` generates their views under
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

The views judged below are those of the layout study of section 1, with the generator of commit
7246aa4, copied to build/cases and judged with `signoff run signoff/cases.toml --only drc,lvs`. CI
draws them again in `make cases`, with the same seed and rlimit. The widths and verdicts are listed
below.

| cells | sites | drc | lvs |
|---|---|---|---|
| dcs_tap_1 | 1 | pass | pass |
| dcs_case_minimum | 11 | pass | pass |
| dcs_case_trial | 14 | pass | pass |
| dcs_case_licon_poly4 | 12 | pass | pass |
| dcs_case_met1_inner | 12 | pass | pass |
| dcs_case_met1_edge | 13 | pass | pass |
| dcs_case_spread_12 | 18 | pass | pass |
| dcs_case_spread_16 | 16 | pass | pass |
| dcs_case_bridge | 6 | pass | pass |
| dcs_case_unique | 4 | pass | pass |
| dcs_case_poly4 | none, unknown at 16 | fail, no views | fail, no views |
| dcs_case_spread_09, 13 and 14 | none, unknown at 15, 20 and 17 | fail, no views | fail, no views |
| dcs_case_majority | none, unknown at 12 | fail, no views | fail, no views |
| dcs_case_buf_two | none, unknown at 18 | fail, no views | fail, no views |

dcs_case_spread_12 and dcs_case_spread_16 are drawn for the first time since pin access. The cases
without views stand in signoff/pending, so `signoff run signoff/cases.toml --only drc,lvs` ends
SIGNOFF PARTIAL with drc and lvs open, and exit 0. The plan's budget for the layout cases is 5
minutes. Each call that ends in unknown spends 1.5 to 7.5 minutes of one core before it fails, so the
cases stage overruns that budget.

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

## 6. Model speed and diffusion sharing

### 6.1 Where the time goes

`decalsize layout --profile` adds the parts of the model to one z3 solver one after another at each
width and prints the rlimit that each check spends. The parts are the placement of fingers, diffusion
sharing, gate contacts with their poly, routing on li1 and met1 with its mcons, and pin access. A part
that ends unsat ends the profile of that width, so later parts show no figure there. The rlimit of the
sharing and shortening steps is given in the last column. The table below comes from the layout study
with --profile, generator of commit 7246aa4. Figures are in millions.

| cell | sites | placement | sharing | gates | routing | access | shortening |
|---|---|---|---|---|---|---|---|
| dcs_study_buf_1111 | 9 | 0.0 | 0.0 | 0.4 | 31.6 unsat |  |  |
| dcs_study_buf_1111 | 10 | 0.0 | 0.0 | 0.6 | 133.7 | 151.1 unsat |  |
| dcs_study_buf_1111 | 11 | 0.0 | 0.0 | 0.4 | 124.2 | 1000.0 unknown | 41.3 |
| dcs_study_buf_2222 | 14 | 0.1 | 0.3 | 43.6 unsat |  |  |  |
| dcs_study_buf_2222 | 15 | 0.1 | 0.2 | 85.8 unsat |  |  |  |
| dcs_study_buf_2222 | 16 | 0.1 | 0.1 | 4.8 | 1000.0 unknown |  |  |
| dcs_case_trial | 10 | 0.0 | 0.0 | 2.9 unsat |  |  |  |
| dcs_case_trial | 11 | 0.0 | 0.1 | 0.7 | 189.8 unsat |  |  |
| dcs_case_trial | 12 | 0.0 | 0.1 | 1.1 | 465.0 unsat |  |  |
| dcs_case_trial | 13 | 0.0 | 0.1 | 0.8 | 475.1 | 579.4 unsat |  |
| dcs_case_trial | 14 | 0.0 | 0.1 | 0.9 | 345.8 | 1000.0 unknown | 41.6 |
| dcs_case_poly4 | 12 | 0.1 | 0.1 | 2.2 | 81.9 unsat |  |  |
| dcs_case_poly4 | 13 | 0.1 | 0.1 | 1.7 | 534.7 unsat |  |  |
| dcs_case_poly4 | 14 | 0.1 | 0.1 | 1.3 | 1000.0 unknown |  |  |
| dcs_case_poly4 | 15 | 0.1 | 0.1 | 0.5 | 1000.0 unknown |  |  |
| dcs_case_poly4 | 16 | 0.1 | 0.1 | 0.4 | 1000.0 unknown |  |  |
| dcs_case_licon_poly4 | 9 | 0.0 | 0.0 | 0.7 unsat |  |  |  |
| dcs_case_licon_poly4 | 10 | 0.0 | 0.0 | 1.2 | 29.6 unsat |  |  |
| dcs_case_licon_poly4 | 11 | 0.0 | 0.0 | 0.8 | 132.5 | 367.2 unsat |  |
| dcs_case_licon_poly4 | 12 | 0.0 | 0.0 | 0.4 | 265.2 | 662.8 | 41.5 |
| dcs_case_met1_inner | 9 | 0.0 | 0.1 | 0.6 unsat |  |  |  |
| dcs_case_met1_inner | 10 | 0.0 | 0.1 | 0.5 | 71.3 unsat |  |  |
| dcs_case_met1_inner | 11 | 0.0 | 0.0 | 0.4 | 297.4 | 214.4 unsat |  |
| dcs_case_met1_inner | 12 | 0.0 | 0.0 | 0.4 | 216.3 | 721.7 | 41.3 |
| dcs_case_met1_edge | 10 | 0.0 | 0.0 | 1.5 unsat |  |  |  |
| dcs_case_met1_edge | 11 | 0.0 | 0.0 | 3.6 | 23.4 unsat |  |  |
| dcs_case_met1_edge | 12 | 0.0 | 0.0 | 0.9 | 1000.0 unknown |  |  |
| dcs_case_met1_edge | 13 | 0.0 | 0.0 | 1.2 | 693.9 | 1000.0 unknown | 41.6 |
| dcs_case_majority | 8 | 0.1 | 0.6 unsat |  |  |  |  |
| dcs_case_majority | 9 | 0.1 | 0.9 | 0.5 unsat |  |  |  |
| dcs_case_majority | 10 | 0.1 | 0.2 | 1.8 | 355.0 unsat |  |  |
| dcs_case_majority | 11 | 0.1 | 0.6 | 2.1 | 595.7 unsat |  |  |

Placement and diffusion sharing cost under a million at every width. The gate contacts refute the
narrowest widths, mostly for under 4 million, and for 44 and 86 million on the buffer at two fingers.
Routing and pin access spend nearly all the rest. The profile's checks, each added to the last, end
unknown at some widths that the search itself decides in one check of the whole model, such as
dcs_study_buf_1111 at 11 sites and dcs_case_trial at 14. The profile's solver also shares z3's context
with the search, and a run with --profile may end otherwise than one without: dcs_case_majority, which
the search refutes at 11 sites, ended unknown at 11 sites under --profile. The CSV is
reports/layout-study-profile.csv. Two
checks on dcs_cdcal_buf_1 at 10 and 11 sites, made on copies of the generator of commit 58d9f8c with
parts of the routing moved out, found li1 with its mcons satisfiable at both widths in under 7 million.
Only the met1 spacing, checked together with the pin access, refuted them.

### 6.2 Changes to the model

The changes below keep every answer of the model exact. None raises the rlimit.

| change | what it does |
|---|---|
| parts | the model is built as five lists of facts, so that each can be measured and the placement solved alone |
| placement first | at each width the placement, diffusion sharing and gate contacts are solved alone first. A width that they refute is refuted, as the whole model holds those facts |
| staged search | `--search staged` solves the placement and then the whole model with that placement as assumptions. A placement that cannot be routed is refused through the assumptions that z3 names in its core, each narrowed by checks under their own count that drop a literal only when the rest is refuted. A check that ends unknown keeps the literal, and a count of placements at each width ends the run when spent |
| named terms | each deep term of a slot's nets and each box's corners is given a name, so that spacing facts share one variable |
| one box for an mcon | an object's met1 at the trunk or at its terminal is one box, as it never has both, and one cut; this halves those pairs |
| pruned pairs | cuts that can never come within the mcon spacing are not paired |
| absent pads | the choices of a gate contact that does not exist are fixed |
| symmetry | devices alike in row, width, gate and diffusion nets keep their CDL order, beside the mirror of the first finger and the order of a device's fingers |
| bridges | fingers of unequal width share a node through a bridge of one empty slot (section 6.4) |
| sharing steps | after the width is found, steps under their own count ask for fewer diffusion contacts before the wire is shortened |

The staged search is exact but slower here. On dcs_cdcal_buf_1, with the generator of commit 7246aa4,
it refused 49 placements at 10 sites for 1.04 billion of rlimit, then spent its count of 400
placements at 11 sites and stopped after 14 min 24 s of one core. The whole model draws the cell at 12
sites in 45.6 s. Each refusal costs several checks to narrow its core, most of them ending unknown or
satisfiable. The default is therefore the whole model after the placement check. ctest case
staged_equals_whole runs dcs_case_bridge both ways: the staged search refuses placements at 5 sites
in routing and both end at 6 sites.

Three trials were made on uncommitted variants of the generator and left out. On a variant of commit
7246aa4, a net swap that maps the netlist onto itself (A with A_N and Y with Y_N) used to order MN1
before MN2 spent 41, 113 and 208 million on dcs_cdcal_buf_1 at 10, 11 and 12 sites, against 43, 103
and 187 million without it. On a variant before commit 58d9f8c, z3's own core minimisation
(core.minimize) took about 25 s for a core, outside the rlimit count, so it cannot be bounded by a
count. On another, a hard rule that every shareable node be shared widened dcs_cdcal_buf_1 to 13 sites
and took 88 s.

### 6.3 The buffer at one and two fingers in every group

The table below gives dcs_cdcal_buf_1 at its start widths with one or two fingers in each group
(pulldown, foot, latch, head), the library cells and the layout cases, before (commit 3f0705c) and after
(commit 7246aa4). It was printed by `reports/layout_study.py --table`. A time is one core's.

| cell | fingers | bound | before | time before | after | time after | refuted after |
|---|---|---|---|---|---|---|---|
| dcs_study_buf_1111 | 1-1-1-1 | 9 | 11 sites | 45.3 s | 11 sites | 55.2 s | 9 10 |
| dcs_study_buf_1112 | 1-1-1-2 | 9 | 12 sites | 76.3 s | 12 sites | 45.8 s | 9 10 11 |
| dcs_study_buf_1121 | 1-1-2-1 | 10 | 14 sites | 214.7 s | 14 sites | 142.2 s | 10 11 12 13 |
| dcs_study_buf_1122 | 1-1-2-2 | 11 | unknown at 15 | 245.7 s | 16 sites | 213.3 s | 11 12 13 14 15 |
| dcs_study_buf_1211 | 1-2-1-1 | 9 | 13 sites | 108.2 s | 13 sites | 49.0 s | 9 10 11 12 |
| dcs_study_buf_1212 | 1-2-1-2 | 10 | 14 sites | 136.0 s | 14 sites | 92.7 s | 10 11 12 13 |
| dcs_study_buf_1221 | 1-2-2-1 | 11 | unknown at 15 | 249.6 s | 16 sites | 221.6 s | 11 12 13 14 15 |
| dcs_study_buf_1222 | 1-2-2-2 | 12 | unknown at 16 | 284.5 s | 17 sites | 274.5 s | 12 13 14 15 16 |
| dcs_study_buf_2111 | 2-1-1-1 | 10 | unknown at 14 | 224.8 s | 14 sites | 181.4 s | 10 11 12 13 |
| dcs_study_buf_2112 | 2-1-1-2 |  | 15 sites | 188.2 s | unknown at 15 | 256.5 s | 11 12 13 14 |
| dcs_study_buf_2121 | 2-1-2-1 |  | unknown at 15 | 227.5 s | unknown at 16 | 348.1 s | 12 13 14 15 |
| dcs_study_buf_2122 | 2-1-2-2 |  | unknown at 15 | 179.6 s | unknown at 17 | 393.3 s | 13 14 15 16 |
| dcs_study_buf_2211 | 2-2-1-1 |  | unknown at 16 | 294.9 s | unknown at 16 | 317.8 s | 11 12 13 14 15 |
| dcs_study_buf_2212 | 2-2-1-2 |  | unknown at 16 | 236.6 s | unknown at 17 | 395.1 s | 12 13 14 15 16 |
| dcs_study_buf_2221 | 2-2-2-1 |  | unknown at 16 | 231.8 s | unknown at 17 | 369.2 s | 13 14 15 16 |
| dcs_study_buf_2222 | 2-2-2-2 |  | unknown at 16 | 195.9 s | unknown at 18 | 443.3 s | 14 15 16 17 |
| dcs_inv_1 |  | 3 | 3 sites | 0.2 s | 3 sites | 0.7 s | none |
| dcs_cdcal_buf_1 |  | 9 | 12 sites | 68.8 s | 12 sites | 45.6 s | 9 10 11 |
| dcs_case_minimum |  | 9 | 11 sites | 71.1 s | 11 sites | 38.5 s | 9 10 |
| dcs_case_trial |  | 10 | 14 sites | 170.0 s | 14 sites | 110.5 s | 10 11 12 13 |
| dcs_case_poly4 |  |  | unknown at 16 | 333.6 s | unknown at 16 | 358.9 s | 12 13 14 15 |
| dcs_case_licon_poly4 |  | 9 | 12 sites | 59.6 s | 12 sites | 45.2 s | 9 10 11 |
| dcs_case_met1_inner |  | 9 | 12 sites | 48.7 s | 12 sites | 56.2 s | 9 10 11 |
| dcs_case_met1_edge |  | 10 | 13 sites | 178.2 s | 13 sites | 148.5 s | 10 11 12 |
| dcs_case_spread_09 |  |  | unknown at 14 | 180.1 s | unknown at 15 | 266.2 s | 13 14 |
| dcs_case_spread_12 |  | 12 | unknown at 17 | 282.7 s | 18 sites | 386.9 s | 12 13 14 15 16 17 |
| dcs_case_spread_13 |  |  | unknown at 19 | 328.5 s | unknown at 20 | 454.1 s | 13 14 15 16 17 18 19 |
| dcs_case_spread_14 |  |  | unknown at 16 | 232.2 s | unknown at 17 | 309.8 s | 12 13 14 15 16 |
| dcs_case_spread_16 |  | 12 | unknown at 15 | 254.5 s | 16 sites | 243.2 s | 12 13 14 15 |
| dcs_case_majority |  |  | unknown at 12 | 130.4 s | unknown at 12 | 82.8 s | 8 9 10 11 |
| dcs_case_bridge |  | 5 | 6 sites | 4.5 s | 6 sites | 2.1 s | 5 |
| dcs_case_unique |  | 4 | 4 sites | 1.8 s | 4 sites | 3.4 s | none |
| dcs_case_buf_two |  |  | not run | not run | unknown at 18 | 401.2 s | 14 15 16 17 |

### 6.4 Diffusion sharing

Fingers of one width abut at a shared contact, as before. Fingers of unequal width may not abut
(doc/cells.md), so the model now lets them meet through a bridge: an empty slot between two contacts
of one node, across which the diffusion runs at the narrower width. The right contact is left out, as
the diffusion joins the two. Each finger's diffusion reaches 0.3 um past its gate at full width, and
the step stands 0.47 um from the other gate. dcs_case_bridge, a NAND2 with MN1 0.52 um and MN2 0.61 um
in series, is drawn at 6 sites with node middle bridged, and passes drc and lvs (section 4.4).

The shared nodes of each cell are listed in section 2 and in the study's CSV. In dcs_cdcal_buf_1 head is
shared and foot and PC are not. The sharing steps found no layout with fewer contacts within their
rlimit on any cell of the study. The model does not ask that every shareable node be shared, as that
rule widened the buffer in the trial of section 6.2.

### 6.5 Tests

The ctest cases of the model's speed and shape are listed below.

| case | shows |
|---|---|
| buffer_two_fingers_solved | dcs_case_buf_two, twelve fingers, within the default rlimit; a listed miss |
| twelve_transistors_solved | dcs_case_majority within the default rlimit; a listed miss |
| unique_placement_solvable | dcs_case_unique fits its bound of 4 sites, with one slot assignment, under the symmetry breaking |
| staged_equals_whole | the staged search refuses placements of dcs_case_bridge at 5 sites and ends at the whole model's width |
| staged_count_spent_fails | a count of one placement fails the staged search with a message |
| staged_rlimit_one_fails | an rlimit of one fails the staged search as unknown |
| bridge_unequal_series | node middle of dcs_case_bridge is shared |
| lower_bound_unequal_abut | an unequal pair in series costs one slot over an equal pair |
| profile_parts_in_order | --profile lists the five parts in order at each width, stops at the first part not satisfiable, and lists all five at the width found |

`make test` runs the cases labelled miss after the others, prints their verdict, and does not fail on
them. tests/test_layout_study.py checks that every cell and case has a row of the study, with the lower
bound at or under the width found.

### 6.6 Listed misses

The items below miss the issue's aims. Each stands in signoff/pending or in the closing note.

| item | figure | pending row |
|---|---|---|
| the buffer at every set of one and two fingers a group within 60 s on one core | 3 of 16 within 60 s, 6 in 93 to 275 s, 7 unknown within the rlimit | plan:row:layout_speed |
| the twelve-transistor case solved | dcs_case_majority unknown at 12 sites after 83 s | plan:row:layout_speed, cases:drc:dcs_case_majority |
| ctest buffer_two_fingers_solved | unknown at 18 sites | cases:drc:dcs_case_buf_two |
| ctest twelve_transistors_solved | unknown at 12 sites | cases:drc:dcs_case_majority |
| diffusion shared wherever the netlist allows | foot and PC of dcs_cdcal_buf_1 not shared | plan:row:diffusion_sharing |
| the lower bound against the width found | equal on dcs_inv_1 and dcs_case_unique, 1 site under on dcs_case_bridge, 2 to 5 under on the buffer's finger sets and 2 to 6 under on the other cases; the bound leaves out routing and pin access | none; section 3 |
| dcs_study_buf_2112 | drawn at 15 sites by the generator of commit 3f0705c, unknown at 15 now | plan:row:layout_speed |
| the staged search | slower than the whole model on the buffer, its count spent at 11 sites | none; section 6.2 |
| the layout cases stage | over its 5-minute budget, 580 s in a CI run of commit 223a2c3 | none; section 4.4 |
| the build and unit tests | over their 5-minute budget, 578 s in the same CI run, of which the two listed misses above take 438 s side by side | none |
| the routed block at tt with the new views of dcs_cdcal_buf_1 | 2 of 16 cycles misread, margin -1.44 V, where the views of 3f0705c read all 16 | decalsize:spec:block_function_400mhz_tt |
| the phase_swap fault | not judged, as its row fails without the fault | decalsize:faults:phase_swap |

The gates that the issue asks of the model stay as they were. An unknown result still fails the call,
and the rlimit of each width is 1,000,000,000 as before.

## 7. The discrete model

### 7.1 Model

`decalsize layout CELL` places and routes a cell with Booleans only, on z3's finite-domain path (a
`QF_FD` solver), one thread and seed 1. It replaced the geometric model of sections 1 to 6, first beside
it as `--model discrete` at commit bf2deb8 and then alone (section 8). The source is listed in section
8.1.

Every shape of the style is a grid position: one rectangle on one layer, held by at most one net,
chosen one-hot among the nets that can reach it. The positions are listed below.

| position | where | nets |
|---|---|---|
| li1 node | each usable column (x = 0.115 c um, c from 2 to 4 sites less 2) at each of the five met1 tracks and the two gate contact levels | every signal net |
| li1 segment | each usable column, between two neighbouring nodes, the two nodes' boxes included | every signal net |
| mcon and its met1 pad | each usable column on each track | every signal net |
| met1 trunk piece | each usable column on each track, 0.29 um wide, so that pieces of one net overlap into one trunk | every signal net; PC only on track 5, PCBAR only on track 1 |
| met1 branch | each diffusion contact column, between two neighbouring tracks | the contact nets of both rows |
| via1 pad | each usable column on the clock net's track | PC or PCBAR |
| diffusion contact | each contact of each row: licons and its li1 strip, and the strip to the rail for VGND and VPWR | the row's diffusion nets |
| gate contact | each slot, row, level, shift from two columns left to two right, lying or upright: poly pad, licon and li1 pad; the gate line of each slot, row and level | the slot's gate nets |
| diffusion | each slot, row and finger width, and each bridge | none |
| router landing, router mcon and lane | each pin column and track, and each lane piece of 0.115 um; kept free, not drawn | the pins |

Placement gives each finger a one-hot slot and a flip. A contact holds the net of the finger ends
that meet at it, one at most, so two fingers abut only on a shared node. Fingers of unequal width never
abut, and an empty slot between two contacts is a bridge. The fingers of one device are ordered, devices
alike in every net are ordered, and the first finger keeps to the left half of the cell.

Routing follows the trunk and branch style. Each net has a one-hot trunk track, track 0 meaning no
trunk, and a run of columns marked by two monotone chains, at least three columns long for met1.6. A
diffusion contact reaches the trunk by an li1 run up or down its column to an mcon on the trunk, or by an
mcon on its strip and a met1 branch. A gate contact reaches it by an li1 run. A net without a trunk keeps
all its terminals in one column, joined by li1. Each mcon stands on its net's trunk or on a met1
branch. Connectivity follows from these rules, with no flow.

Each signal pin has a one-hot pin column on the site grid, an anchor within two columns of it, a
track and a side. An li1 bar joins the anchor and the pin column. The anchor must lie on an li1 run of
a terminal of the pin's net that crosses the track. The router's mcon and met1 landing at the pin are
free of other nets, unless the net's own trunk lies under the point. A met1 lane of the least width
runs from the point to the left or right cell edge, free of other nets. This is the access point of
section 5.

### 7.2 Search and count

Widths are tried upward from the lower bound of section 3. At each width the placement part alone
(placement, gate contacts, and the clauses among poly, licons and diffusion) is checked first, and a
width it refutes is refuted. Otherwise one check of the whole model decides placement and routing
together. The first width that fits is kept. Diffusion contacts and then wire length are then reduced,
at most 8 steps each, each step under at most 8,000,000 of rlimit, keeping the best layout found.

One count bounds the whole call, widths and reduction steps together: 3,000,000,000 of z3's rlimit by
default (`--count`). A check that ends unknown, or a count spent, in the width search ends the call with
a non-zero exit and a message. A reduction step that ends unknown ends the reductions. The call prints
the rlimit spent against the count and its CPU time. The time is never tested.

The count is not set so that the slowest case takes about 10 s, as the plan asks. At the rates measured
in section 7.5, 4 to 5 million of rlimit a second, 10 s would be about 45,000,000, and refuting 11 sites
of the buffer alone takes 55 million. The count is set so that every listed case is decided, with the
slowest at half of it, and the time of each is reported against the 10 s budget.

### 7.3 Kit rules

Every kit rule that a generated cell must meet is kept in one of four ways, listed below. A template
shape is drawn the same way each time and keeps the rule by its figures. A grid rule follows from where
positions may stand. A pair clause forbids two positions for two nets, or for any nets where the rule is
blind to nets, before z3 sees the model. A drawn-layout check runs on the layout that z3 offers, after
the notch filling, and sends each fault back to z3 as a clause. That clause names every position of the
layer within the least width and spacing of the fault, held ones negated and free ones not, so that the
same nets may not hold the same positions there again, and the check is repeated. Positions of li1, of
met1 or of poly that all come within half the spacing of one probe point conflict pairwise, so one net
variable of that group stands for all their pair clauses, which cuts the clauses by about 40 % on the
buffer.

| rule | figure, um | kept by |
|---|---|---|
| difftap.1 | diffusion width 0.15 | template: a finger is 0.42 um wide at least |
| difftap.3 | diffusion spacing 0.27 | placement: fingers of one node abut or bridge, others stand two empty slots apart |
| poly.1a | poly width 0.15 | template for each shape; drawn-layout check on merged poly of one net |
| poly.2 | poly spacing 0.21 | pair clause between gate lines and pads of two nets |
| poly.4 | poly to diffusion 0.075 | pair clause between a gate contact's poly pad and any diffusion; gate lines by template |
| poly.7, poly.8 | diffusion past gate 0.25, poly end cap 0.13 | template |
| licon.1, licon.8 | licon 0.17 square, poly enclosure | template |
| licon.2 | licon spacing 0.17 | pair clause, blind to nets, between any two licons that do not coincide |
| licon.11 | licon to gate 0.055 | template: diffusion contacts stand 0.07 um from the gate lines |
| licon.14 | poly licon to n diffusion 0.19 | pair clause, blind to nets |
| licon.9 with psdm.5a | poly licon to p diffusion 0.235 | pair clause, blind to nets |
| li.1 | li1 width 0.17 | grid: every li1 position is 0.17 um wide; drawn-layout check on merged li1 of one net |
| li.3 | li1 spacing 0.17 | pair clause between li1 positions of two nets; drawn-layout check after the notch filling |
| li.5 | li1 enclosure of licon 0.08 | template |
| li.6 | li1 area 0.0561 um2 | drawn-layout check |
| ct.1, ct.4 | mcon 0.17, covered by li1 | template and grid: an mcon holds the li1 node under it |
| ct.2 | mcon spacing 0.19 | pair clause, blind to nets, router mcons included |
| met1.1 | met1 width 0.14 | template widths; drawn-layout check on merged met1 of one net |
| met1.2 | met1 spacing 0.14 | pair clause between met1 positions of two nets, landings and lanes included; drawn-layout check |
| met1.4, met1.5 | mcon enclosure 0.03, 0.06 on two adjacent sides | template: the 0.29 by 0.23 um pad |
| met1.6 | met1 area 0.083 um2 | a trunk of three columns, and an mcon only on a trunk or branch; drawn-layout check |
| via.1a, via.4a, via.5a, m2.4, m2.5 | via1 and its enclosures | template: Magic's via1 tile on its pads |
| nwell, nsdm, psdm, hvtp, areaid | wells, implants, marker | template, edge to edge |

The core rules are encoded nowhere in the model: KLayout's li.7, li.8 and poly.3 and Magic's li.c1 and
li.c2 (li1 spacing and width 0.14 um, poly spacing 0.16 um). The 0.17, 0.17 and 0.21 um kept above are
stricter. npc is generated by Magic from
the poly contacts, and its rules npc.1 and npc.2 are left to Magic's merging. A search of the kit's KLayout deck
(sky130A_mr.drc) and Magic tech file for end-of-line rules found none. src/layout/clauses.cpp lists
every rule that the model states.

Two gaps of the plan's wording are closed otherwise. The plan asks that the least width of one net's
shapes, where they merge with a neck, forbid the pair of positions. A pair alone cannot tell a neck from
a joint that a third shape fills: on dcs_inv_1 a pin bar overlaps a lying gate pad by 0.02 um, and the
li1 run between them makes the joint whole, yet the pair rule refused every layout at 3 and 4 sites. A
pair rule that let such pairs pass drew a real poly neck of 0.01 um on dcs_cdcal_buf_1. The least width
is therefore judged on the merged shapes of the drawn layout, as are least area and spacing after the
notch filling, and each fault goes back to z3 as a clause.

### 7.4 Run

The figures of sections 7.5 and 7.7 come from a run of reports/layout_study.py with `--model discrete
--judge`, five calls side by side, writing reports/layout-study-discrete.csv, with the tool a copy of
build/cmake/decalsize of commit bf2deb8. The machine had 8 cores and ran a study of the geometric model
on two more of them at the same time. Each call runs z3 on one thread with seed 1 and the default count
of 3,000,000,000. The time is the call's user CPU time. `--judge` ran `signoff run --only drc,lvs` on
every layout drawn, with dcs_tap_1 beside them.

The geometric figures beside them are those of reports/layout-study.csv, the run of section 1, with
the generator of commit 7246aa4. A second run of the geometric model, with a copy of the tool built from
the sources of commit bf2deb8 and two calls side by side during the discrete run, gave the same answer
and width for every one of its 33 cells (reports/layout-study-geometric.csv). Its times are longer, 158
CPU-minutes in all against 113, as it shared the machine.

### 7.5 Results

The table lists each cell of the study under both models, with the discrete model's rlimit, the
widths it refuted, the nodes it shared and signoff's verdicts on its layout.

| cell | fingers | bound | geometric | time geometric | discrete | time discrete | rlimit discrete, millions | refuted discrete | shared discrete | drc discrete | lvs discrete |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dcs_study_buf_1111 | 1-1-1-1 | 9 | 11 sites | 55.2 s | 11 sites | 27.0 s | 106.5 | 9 10 | none | pass | pass |
| dcs_study_buf_1112 | 1-1-1-2 | 9 | 12 sites | 45.8 s | 12 sites | 36.9 s | 161.2 | 9 10 11 | head/p | pass | pass |
| dcs_study_buf_1121 | 1-1-2-1 | 10 | 14 sites | 142.2 s | 13 sites | 53.6 s | 219.4 | 10 11 12 | head/p | pass | pass |
| dcs_study_buf_1122 | 1-1-2-2 | 11 | 16 sites | 213.3 s | 14 sites | 58.4 s | 255.9 | 11 12 13 | PC/p head/p | pass | pass |
| dcs_study_buf_1211 | 1-2-1-1 | 9 | 13 sites | 49.0 s | 12 sites | 45.1 s | 160.5 | 9 10 11 | PCBAR/n foot/n | pass | pass |
| dcs_study_buf_1212 | 1-2-1-2 | 10 | 14 sites | 92.7 s | 13 sites | 63.7 s | 257.1 | 10 11 12 | PCBAR/n foot/n head/p | pass | pass |
| dcs_study_buf_1221 | 1-2-2-1 | 11 | 16 sites | 221.6 s | 14 sites | 77.1 s | 318.4 | 11 12 13 | PCBAR/n foot/n head/p | pass | pass |
| dcs_study_buf_1222 | 1-2-2-2 | 12 | 17 sites | 274.5 s | 15 sites | 131.0 s | 503.8 | 12 13 14 | PCBAR/n foot/n head/p | pass | pass |
| dcs_study_buf_2111 | 2-1-1-1 | 10 | 14 sites | 181.4 s | 13 sites | 63.4 s | 231.0 | 10 11 12 | foot/n | pass | pass |
| dcs_study_buf_2112 | 2-1-1-2 | 11 | unknown at 15 | 256.5 s | 14 sites | 106.1 s | 395.9 | 11 12 13 | Y/n foot/n head/p | pass | pass |
| dcs_study_buf_2121 | 2-1-2-1 | 12 | unknown at 16 | 348.1 s | 14 sites | 83.4 s | 316.4 | 12 13 | foot/n head/p | pass | pass |
| dcs_study_buf_2122 | 2-1-2-2 | 13 | unknown at 17 | 393.3 s | 15 sites | 106.5 s | 425.0 | 13 14 | foot/n head/p | pass | pass |
| dcs_study_buf_2211 | 2-2-1-1 | 11 | unknown at 16 | 317.8 s | 14 sites | 97.7 s | 386.0 | 11 12 13 | PCBAR/n Y/n foot/n | pass | pass |
| dcs_study_buf_2212 | 2-2-1-2 | 12 | unknown at 17 | 395.1 s | 15 sites | 106.0 s | 490.0 | 12 13 14 | PCBAR/n foot/n head/p | pass | pass |
| dcs_study_buf_2221 | 2-2-2-1 | 13 | unknown at 17 | 369.2 s | 16 sites | 157.7 s | 702.8 | 13 14 15 | PCBAR/n foot/n head/p | pass | pass |
| dcs_study_buf_2222 | 2-2-2-2 | 14 | unknown at 18 | 443.3 s | 17 sites | 277.3 s | 1367.9 | 14 15 16 | PCBAR/n Y_N/n foot/n head/p | pass | pass |
| dcs_inv_1 |  | 3 | 3 sites | 0.7 s | 3 sites | 0.3 s | 0.7 | none | none | pass | pass |
| dcs_cdcal_buf_1 |  | 9 | 12 sites | 45.6 s | 12 sites | 39.4 s | 161.2 | 9 10 11 | head/p | pass | pass |
| dcs_case_minimum |  | 9 | 11 sites | 38.5 s | 11 sites | 29.7 s | 128.9 | 9 10 | none | pass | pass |
| dcs_case_trial |  | 10 | 14 sites | 110.5 s | 13 sites | 50.9 s | 222.5 | 10 11 12 | PCBAR/n head/p | pass | pass |
| dcs_case_poly4 |  | 12 | unknown at 16 | 358.9 s | 15 sites | 126.3 s | 639.5 | 12 13 14 | PCBAR/n foot/n head/p | pass | pass |
| dcs_case_licon_poly4 |  | 9 | 12 sites | 45.2 s | 11 sites | 20.4 s | 100.7 | 9 10 | foot/n head/p | pass | pass |
| dcs_case_met1_inner |  | 9 | 12 sites | 56.2 s | 12 sites | 30.2 s | 141.2 | 9 10 11 | foot/n head/p | pass | pass |
| dcs_case_met1_edge |  | 10 | 13 sites | 148.5 s | 12 sites | 28.8 s | 119.6 | 10 11 | foot/n head/p | pass | pass |
| dcs_case_spread_09 |  | 13 | unknown at 15 | 266.2 s | 15 sites | 89.3 s | 531.1 | 13 14 | foot/n head/p | pass | pass |
| dcs_case_spread_12 |  | 12 | 18 sites | 386.9 s | 16 sites | 86.3 s | 387.0 | 12 13 14 15 | Y/n foot/n head/p | pass | pass |
| dcs_case_spread_13 |  | 13 | unknown at 20 | 454.1 s | 17 sites | 80.8 s | 383.7 | 13 14 15 16 | foot/n head/p | pass | pass |
| dcs_case_spread_14 |  | 12 | unknown at 17 | 309.8 s | 15 sites | 86.8 s | 380.2 | 12 13 14 | foot/n head/p | pass | pass |
| dcs_case_spread_16 |  | 12 | 16 sites | 243.2 s | 14 sites | 102.0 s | 467.2 | 12 13 | PCBAR/n Y_N/n foot/n head/p | pass | pass |
| dcs_case_majority |  | 8 | unknown at 12 | 82.8 s | 14 sites | 284.6 s | 1499.0 | 8 9 10 11 12 13 | VGND/n n2/n p1/p p2/p | pass | pass |
| dcs_case_bridge |  | 5 | 6 sites | 2.1 s | 5 sites | 1.3 s | 5.1 | none | middle/n Y/p | pass | pass |
| dcs_case_unique |  | 4 | 4 sites | 3.4 s | 4 sites | 0.3 s | 1.6 | none | Y/n Y/p | pass | pass |
| dcs_case_buf_two |  | 14 | unknown at 18 | 401.2 s | 17 sites | 280.2 s | 1367.9 | 14 15 16 | PCBAR/n Y_N/n foot/n head/p | pass | pass |
| dcs_case_nand2_wide |  | 5 | not run | not run | 6 sites | 3.0 s | 12.0 | 5 | VPWR/p Y/p | pass | pass |

The discrete model decides every cell of the study within its count: the 16 finger sets of the buffer,
the library's two logic cells, every layout case and dcs_case_majority, twelve transistors. Every layout
it draws passes drc and lvs. It draws each cell that both models draw at the same width or narrower, by
up to 2 sites, and it draws the eleven cells that the geometric model left unknown. It is faster on
every cell that both models decide.

Its widths stand 0 to 6 sites over the lower bound. The slowest cells are dcs_case_majority,
dcs_case_buf_two and dcs_study_buf_2222, at 277 to 285 s of one core, and most of their count goes to
refuting the widths below the one that fits: 1,390 of 1,499 million on dcs_case_majority. The rate is
4 to 5 million of rlimit a second.

### 7.6 Tests

The ctest cases of the discrete model are listed below. Each runs in `make test` and in CI.

| case | shows |
|---|---|
| rule_li_spacing, rule_met1_spacing | two li1 or met1 positions at the spacing are free, and 5 nm closer they are forbidden for two nets, in both orders |
| rule_mcon_spacing, rule_licon_spacing | two mcons or licons at the spacing are free, and 5 nm closer forbidden for any nets, one net included; two coinciding mcons are one cut |
| rule_licon_to_diffusion | a poly licon at 0.19 um from n diffusion and 0.235 um from p diffusion is free, and 5 nm closer forbidden |
| neck_least_width | a wire of the least width has no neck, one 5 nm narrower has |
| neck_notch_fill | two bars 0.165 um apart merge legally where they run side by side the least width, and with a neck 5 nm less |
| neck_corner_overlap | shapes meeting corner to corner keep a neck after the notch filling, and an L of full bars has none |
| neck_joint | a gate pad and an li1 node overlapping 0.02 by 0.105 um, as a drawn case once had, make a neck across their joint, and a cross of full bars has none |
| area_least | li1 of 0.0561 um2 and met1 of 0.0841 um2 pass li.6 and met1.6, and one 5 nm step less fails, the small part found in either order |
| spacing_drawn | shapes of two nets at the spacing after the notch filling pass, and 5 nm closer fail, in both orders |
| discrete_inverter_at_bound | dcs_inv_1 at its bound of 3 sites |
| discrete_unique_placement | dcs_case_unique, one slot assignment, at its bound of 4 sites |
| discrete_refuted_then_wider | dcs_case_nand2_wide refuted at its bound of 5 sites and drawn at 6 |
| discrete_count_one_fails | a count of one ends the call as unknown, with a message |
| discrete_no_width_fits | the all-minimum buffer with no width past its bound fails with a message of its own |
| twelve_transistors_solved | dcs_case_majority drawn within the count |
| buffer_two_fingers_solved | dcs_case_buf_two, twelve fingers, drawn within the count |
| floating_gate_refused | a gate net that is neither a port nor a diffusion net is refused, named |
| kit_name_refused | a cell named with the kit's prefix sky130_ is refused, wherever --cells points |

`make cases` draws the layout test cases with the discrete model, dcs_case_nand2_wide among them,
and judges them with signoff/cases.toml. tests/test_layout_study.py checks the study script's reading of
both models' output lines and of signoff's report.

### 7.7 Listed misses

The items below miss the plan or the issue's aims. Each stands in signoff/pending or in this table.

| item | figure | pending row |
|---|---|---|
| every cell of up to sixteen fingers within about 10 s of one core | the 16 finger sets take 27 to 277 s, dcs_case_majority 285 s and dcs_case_buf_two 280 s | plan:row:layout_speed |
| the count set from the measured rate for a 10 s budget | 3,000,000,000, set so that every listed case is decided | plan:row:layout_speed |
| wire shortened after the first width that fits | on 23 of the 34 cells the first wire step ends at its 8,000,000 of rlimit, so their wire is as z3 first drew it | none; section 7.2 |
| the lower bound against the width | 0 to 6 sites under the width found | none |
| rules of merged shapes as clauses before z3 sees the model | least width, least area and spacing after the notch filling are judged on each drawn layout and sent back as clauses (section 7.3) | none |
| a width check as the kit's decks make it | the check stands on the square measure, stricter than KLayout's Euclidean one at inner corners, so it may refuse a joint that the decks pass | none |

## 8. The discrete model alone

### 8.1 Change

The geometric model of sections 1 to 6, its staged search and their options are removed, and
`decalsize layout` draws every cell with the discrete model. src/layout holds the model by part, as
listed below.

| file | part |
|---|---|
| discrete.hpp, discrete.cpp | the model's class, literals, positions, grid, objectives |
| placement.cpp | slots, flips, contacts, bridges and gate contacts |
| routing.cpp | positions of every shape, branches and trunks |
| pins.cpp | pin access |
| clauses.cpp, rules.cpp | the rule table and geometry checks, and the clauses they give the model |
| draw.cpp | cell geometry from a model |
| search.cpp | width search, reduction steps and the count |
| facts.cpp | netlist facts, lower bound and cell frame |

`--widest N` bounds the width search at N sites, for the sizer's area bound (architecture.md section
5.1, design review S12). Its three outcomes differ, as listed below.

| outcome | exit status | message |
|---|---|---|
| drawn at a width up to N | 0 | the width line and views |
| refuted at every width up to N | 3 | no layout fits up to N sites |
| unknown, or the count spent, within N | 1 | z3 gave unknown at W sites |

### 8.2 Static set

Six static cells of the project's own stand in tests/cases beside the buffer's cases, each of
0.42/0.15 um devices of one finger. `make cases` draws them and judges them with signoff/cases.toml. The figures
below come from `python3 reports/layout_study.py --tool build/cmake/decalsize --out build/study
--csv reports/layout-study-static.csv --workers 2 --judge --only` and the six names, with the tool of
commit 19b4a0c.

| case | function | transistors | lower bound | sites | time | rlimit, millions | drc | lvs |
|---|---|---|---|---|---|---|---|---|
| dcs_case_nand3 | NAND3 | 6 | 5 | 7 | 9.1 s | 27.2 | pass | pass |
| dcs_case_nor3 | NOR3 | 6 | 5 | 7 | 10.8 s | 33.6 | pass | pass |
| dcs_case_aoi21 | AOI21 | 6 | 5 | 7 | 11.5 s | 34.5 | pass | pass |
| dcs_case_oai21 | OAI21 | 6 | 5 | 7 | 10.0 s | 34.1 | pass | pass |
| dcs_case_aoi22 | AOI22 | 8 | 6 | 8 | 9.7 s | 32.2 | pass | pass |
| dcs_case_xor2 | XOR2 | 12 | 8 | 12 | 43.5 s | 181.1 | pass | pass |

Each is drawn 2 sites over its lower bound, 4 on XOR2, within 12 s of one core, and 44 s on XOR2.

### 8.3 Diffusion sharing

A node is shareable where two or more fingers of one row meet at it, and shared where two of them meet
at one diffusion contact or through a bridge. The library's cells share their nodes as listed below.

| cell | sites | shareable | shared | not shared |
|---|---|---|---|---|
| dcs_inv_1 | 3 | none | none | none |
| dcs_cdcal_buf_1 | 12 | foot (n), PC (p), head (p) | head | foot, PC |

dcs_cdcal_buf_1 shares what its width allows. With a step rlimit of 400,000,000
(`decalsize layout dcs_cdcal_buf_1 --step-rlimit 400000000 --first-sites 12`), the first sharing step
at 12 sites, a layout with fewer diffusion contacts, ended unsat within 34 million of rlimit, so no
layout of the buffer at 12 sites shares foot or PC beside head. The shared nodes of every other cell
stand in the tables of sections 7.5 and 8.2.

### 8.4 Circuit figures

The library's views were drawn again by the discrete model. dcs_inv_1 keeps 3 sites, and
dcs_cdcal_buf_1 keeps 12 sites with other wiring. `signoff run signoff/decalsize.toml` on the views of
commit 4e6a285 passes drc, lvs, pex, lef, abutment, original, rebuilt and routed, and .ci/run of commit
7ee8dde on a fresh clone gave the same verdicts and figures. The circuit rows that moved are
listed below, with the figures on the layout of the model of commit 7246aa4 beside them.

| row | 7246aa4 | discrete model | verdict |
|---|---|---|---|
| held_high_1ghz_tt | 0.940 V | 1.107 V | now passes |
| held_high_1ghz_ss | 0.304 V | 0.452 V | still fails |
| second_stage_1ghz_tt, least swing | -1.28 V | -0.436 V | still fails |
| block_function_400mhz_tt | 2 of 16 cycles wrong | every cycle right, margin 0.36 V | now passes |
| block_function_400mhz_ss | 9 of 16 cycles wrong | 7 of 16 wrong | still fails |
| phase_swap fault | not judged | caught | now judged |
| logic, Y_N at tt | passed | 0.730 V against the stated 0.65 V | now fails |
| logic, Y at ss | 1.131 V | 1.095 V against the stated 1.15 V | still fails |
| late data, latest swap before PC falls | 724 ps | 695 ps | reported |
| sleep objective, parking Z | 6.57e-15 W | 6.69e-15 W | reported |

Each row that fails stands in signoff/pending with both figures. reports/held-levels.md section 5 gives
the hold bench at both corners and frequencies and the hand calculation and rerun checks of this run.

### 8.5 Tests

The ctest cases of section 7.6 stay, on the one model. The cases below come with `--widest`.

| case | shows |
|---|---|
| widest_refuted | dcs_case_nand2_wide with the widest width 5 is refuted, with a message of its own |
| widest_drawn_at_widest | the same case with the widest width 6 is drawn at exactly 6 sites |
| widest_unknown_within | the all-minimum buffer with a count of 10,000,000 ends unknown at 9 sites, which is no refutation |
| widest_exit_status | `decalsize layout` exits with status 3 on a cell refuted up to `--widest` |
| count_garbled_refused, widest_past_limit_refused | a count of `12x` and a widest width of 1001 sites, one past its limit, are refused with status 1 and a message |

The geometric model's cases went with it: its rlimit of one, its staged search, its profile, and the
checks of its integer spacing terms. The rlimit_one fault patch now sets the count to one, and the
layout test that it must fail reads the one model.

### 8.6 Listed misses

The items below miss the aims of the model's move to stand alone. Each stands in signoff/pending or in
this table.

| item | figure | pending row |
|---|---|---|
| the test and cases stages of .ci/run within 5 minutes on 8 cores | 386 s and 329 s in a run of commit 7ee8dde on a fresh clone; dcs_case_majority and dcs_case_buf_two, near 285 s each, are drawn in both stages | none |
| the held low of Y_N at tt under signoff's step clocks | 0.730 V against the stated 0.65 V, where the earlier layout passed | decalsize:logic:dcs_cdcal_buf_1/tt/verilog/Y_N |
| the routed block at ss | 7 of 16 cycles misread | decalsize:spec:block_function_400mhz_ss |

