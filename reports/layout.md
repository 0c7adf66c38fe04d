# Layout runs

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
