=============================
decalsize design-review cases
=============================

1. Scope
========

This table follows each case found against the plan in three reviews. The first review gave findings R1
to R11 with a severity each. The second gave cases S1 to S9, and the third cases S10 to S14. Cases C1
and C2 were found later, in use of the cell. Each row
names the test or run that covers the case, or the row of signoff/pending that keeps it open. A pending key that starts
with ``plan:`` is a row of the project's own.

2. First review
===============

The findings of the first review, and the design's answer to each, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 10 30 28

   * - id
     - failing case
     - severity
     - fix in the design
     - covered by, or kept open by
   * - R1
     - With the keeper removed and A = B = 0, the off precharge PMOS holds the dynamic node high for
       longer than a millisecond, so the keeper fault fails nothing.
     - blocks
     - The retention row holds A high and B at 0.3 V with the stack node discharged and CLK high, for
       1 us at tt, ss and ff 1.95 V 100 °C. Droop with the inputs low is a reported figure only.
     - Open. dcs_dom_and2_1, its retention row and the keeper fault are not built yet. Pending rows
       ``plan:row:keeper_retention`` and ``plan:fault:keeper_removed``.
   * - R2
     - Power-clock phase tied to rows. A cell of the other phase in a row shorts pc to pcbar through
       full-width met2 pins.
     - blocks
     - Phase belongs to the netlist, and the router connects PC and PCBAR as nets. The met2 bars stand
       0.07 um inside each cell edge, so abutting bars keep 0.14 um apart and never join.
     - signoff's abutment check on dcs_cdcal_buf_1 in every pair and flip, for spacing. Bars that
       joined would break no rule, so tests/test_clock_bars.py holds every met2 bar of the LEF views
       0.07 um or more inside each side edge.
   * - R3
     - An input swap in hold shares the floating high output with the discharged tree node. Y falls
       to 1.55 V at tt and 1.37 V at ss with a 2 fF load.
     - breaks use case 3
     - Each CDCAL cell states its held output levels (signoff ``levels``), measured with that swap. A
       second CDCAL stage must resolve the worst held level at tt and ss. The sizer keeps the held level
       as a constraint.
     - benches/cdcal_hold.sp (held levels after an input swap in hold, 2 fF, tt and ss, second stage
       resolving) in signoff's spec check, and tests/hand_calc_run.sh in .ci/run (the tt 400 MHz point
       of that run against a hand calculation of the charge shared, with the extracted capacitances).
       The start meets every 400 MHz row at tt and ss. The 1 GHz rows that it misses stand in
       signoff/pending. The sizer keeps every row that its start passes (ctest case
       ``size_row_broken_refused``), and in the run of reports/size-dcs_cdcal_buf_1.md it rejected
       15 steps for a held level.
   * - R4
     - One Liberty file per corner cannot hold two delay definitions. A resolve-level delay shifts a
       CDCAL arc by about 75 ps against signoff's 50 % reading.
     - breaks use case 5
     - Every Liberty arc uses the library's 50 % thresholds. The resolve-level delay is the sizer's and
       the datasheet's own figure.
     - Open. Characterisation is not built yet. Pending row ``decalsize:liberty``.
   * - R5
     - At ngspice's default gmin of 1e-12 S, gmin current swamps the off current of a device, so the
       leakage objective counts junctions.
     - degrades the main figure
     - Leakage operating points run as a gmin pair one decade apart, stepped down from 1e-17 and
       1e-18 until the two agree within 1 % (S8). One state is compared with the devices' own
       currents. The objective is taken at tt 1.80 V 25 °C.
     - benches/sleep_leakage.sp with benches/sleep_leakage.py, and tests/sleep_currents.py, which
       rebuilds parking E from each device's terminal currents, in the sleep_currents stage of
       .ci/run. A figure that the sleep bench withholds ends a sizing run with an error (ctest case
       ``size_missing_figure_fails``, and evaluation 22 of the run of reports/size-dcs_cdcal_buf_1.md).
   * - R6
     - Model loading of 5.3 s for each ngspice process puts delay, setup and hold tables at about 64
       minutes on 8 cores and 257 on 2.
     - blocks
     - One ngspice process per cell and corner loops its grid points with ``alter``. A constraint search
       tries several offsets in one transient. Each CI stage is timed and its seconds printed. Every
       limit that gates is a count.
     - Partly covered. .ci/run prints the seconds of its install, test and signoff stages and the total.
       Characterisation is not built yet. Pending row ``decalsize:liberty``.
   * - R7
     - Asking z3 for the least width with a proof of optimality. Refuting 11 columns for the XOR2 is a
       pigeonhole problem that stays undecided.
     - blocks
     - z3 answers only whether the cell fits at a given width. Widths are tried upward from a lower bound
       computed outside z3, and the first that fits is taken. Wire length is then shortened under its own
       rlimit. An unknown result or a spent rlimit at any width ends the run with an error.
     - The layout tool's ctest cases in tests/test_layout.cpp for the width search upward from the
       lower bound (lower_bound_inverter, lower_bound_buffer), and for an rlimit of one, which leaves
       z3's answer unknown, failing the run (rlimit_one_fails, staged_rlimit_one_fails). The staged
       search, placement ahead of routing, ends at the width of the whole model on dcs_case_bridge
       after refusing placements in routing (staged_equals_whole), and fails when its count of
       placements is spent (staged_count_spent_fails). The buffer at two fingers in every group still
       ends unknown within the rlimit (buffer_two_fingers_solved, a listed miss in reports/layout.md
       section 6).
   * - R8
     - An n and a p gate contact in one column fit only where Wn + Wp <= 0.835 um, and n widths from
       0.62 to 0.83 um cannot be drawn.
     - breaks use cases 1 and 2
     - The template gives the vertical stack. The z3 model allows one gate contact per column in the
       middle band unless Wn + Wp <= 0.835 um. The sizer's coordinates are finger count and finger
       width, so every candidate can be drawn.
     - The template in src/tech, and the layout tool's refusal of undrawable widths before z3 is called
       (ctest cases undrawable_width_refused and vertical_stack_limit). The sizer's coordinates are
       finger count and finger width on the 0.01 um grid up to the template's finger (ctest case
       ``size_neighbours_in_order``).
   * - R9
     - Power clocks fixed at 0.9 + 0.9 sin. At ss PC peaks 0.2 V above VPWR, so slow-corner swing and
       delay come out optimistic.
     - degrades a figure
     - PC = vdd/2 (1 + sin 2 pi f t) and PCBAR its inverse, with the corner's vdd, at every corner.
     - Open. benches/cdcal_hold.sp drives this waveform, in signoff's runs and in every evaluation of
       ``decalsize size``. The function and swing bench and the characterisation are not built yet.
       Pending row ``decalsize:liberty``.
   * - R10
     - A fixed patch of a generated .mag for the MN3-contact fault stops applying whenever the layout
       moves.
     - degrades a gate
     - A committed script writes the patch from the current layout. A patch that no longer applies
       fails the faults check.
     - The MN3 drain-contact [[fault]] of signoff/decalsize.toml, whose patch the committed script
       writes.
   * - R11
     - The generator writing into the committed layout/, lef/ and lib/ would make [[rebuilt]] compare
       a file with itself.
     - breaks a check
     - The generator writes under build/, and signoff judges build/. [[rebuilt]] compares the committed
       views with build/.
     - The [[rebuilt]] entries of signoff/decalsize.toml, comparing layout/ and lef/ with build/layout
       and build/lef. lib/ follows with characterisation under ``decalsize:liberty``.

3. Second review
================

The cases of the second review are listed below. S1 and S2 came first, each with a short bench at tt
on the extracted cells that stays in signoff/decalsize.limits.toml as a stretch row, printed and gating
nothing. S3 to S9 came with the change of the plan that made sizing start from a working cell and
parking Z the block sleep state.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 30 23

   * - id
     - failing case
     - status
     - rule for the part
     - kept open by
   * - S1
     - Sleep leakage is taken per input state with inputs at the rails. In a parked pipeline an E-parked
       stage is driven by H-parked outputs that float and drift from the rails, so its off devices, and
       static cells fed the same way, leak far more than the figure says.
     - holds, and is measured. benches/sleep_leakage.sp at tt on the start of dcs_cdcal_buf_1 as drawn
       at commit 1664de3: an E-parked stage driven by an H-parked one leaks 14.6 uW to 14.8 uW against
       2.72 pW with inputs at the rails, and a dcs_inv_1 on a floating output up to 10.0 uW. On the
       layout of the model of commit 7246aa4 the driven E stage leaks 1.02 and 1.03 uW in the two
       states that give a figure.
     - The figures of a block parked in E or H are printed beside the objective, which is parking Z
       (S4), where a stage leaks 6.57 fW. doc/cells.md section 6 tells a block to sleep in Z.
     - ``decalsize:spec:sleep_rule_errors`` for the driven state whose gmin pair never agrees.
       ``decalsize size`` takes the objective (S4).
   * - S2
     - Liberty holds delay tables only. A domino input or CDCAL data arriving late against CLK or PC is
       not checked by timing analysis, so a zero-detect that discharges early stays wrong for a cycle
       with no violation reported.
     - holds, not built yet. benches/late_data.sp on the start of dcs_cdcal_buf_1: a swap of A later
       than about 702 ps before PC falls is lost, and no view reports it.
     - Setup and hold are characterised for CDCAL data against PC and for domino inputs against CLK. A
       late-input case must be reported by OpenSTA. The counter states CLK's phase against pc.
     - ``plan:row:setup_hold``
   * - S3
     - Parking H with A high leaves Y, Y_N, head and foot floating. The operating point reaches the
       settled levels only at gmin 1e-17 or less and has more than one solution there, so the
       objective takes whichever solution the solver finds.
     - answered
     - A state in H or Z is the inputs and the held value, settled by a transient that ends an
       evaluate and parks. Both operating points start from those levels as .nodeset, and a node that
       moves more than 50 mV between them is an error. Each state is solved on its own with the others
       pinned, because a whole-circuit operating point at gmin 1e-18 switched one H state to the other
       held value. On the start c7 a held 0 with A high settled at a level that has no operating
       point at gmin 1e-17, so the figure was withheld, and the present start c6 gives every figure
       (reports/start.md section 4).
     - benches/sleep_leakage.sp with benches/sleep_leakage.py in signoff's spec check, and
       tests/test_sleep_leakage.py (a change of solution fails)
   * - S4
     - An objective of the mean per-state leakage in parkings E and H, inputs at the rails, is drawn
       by no sleeping block, and a step could raise the block's sleep leakage unseen.
     - answered
     - The objective is the leakage in parking Z with the inputs at the levels of an identical parked
       stage, the mean over held values. The figures of E and H per state and of E driven by an H
       stage are printed beside it.
     - ``decalsize size`` takes sleep_leakage.buffer_leakage_z_w at tt as its objective and writes
       the E and H figures beside it in every row of its CSV (reports/size-dcs_cdcal_buf_1.md). The
       size_rerun stage of .ci/run compares the start row of ``make size-ci`` with signoff's own
       run of the same cell (tests/size_rerun_check.py), objective, E and H included. The driven
       state whose gmin pair never agrees stays open under ``decalsize:spec:sleep_rule_errors``.
   * - S5
     - A sized cell fails signoff's logic check, its held level beyond the level it states.
     - answered for every step; the committed cell still fails
     - The start's levels were bisected in signoff's logic check on its own layout and rounded outward
       (reports/held-levels.md, section 3). Every sizing step runs ``signoff run --only
       drc,lvs,logic`` with the start's levels, and a step of the leakage search that fails it is
       rejected. A start that fails logic, as the discrete model's layout of the start does, is
       first repaired: the repair phase lowers the sum of the failing items' distances past their
       levels while every row that passes still passes.
     - ctest cases ``size_logic_failure_rejected``, ``size_report_logic_read``,
       ``size_logic_deficit_levels`` and ``size_repair_then_leakage``, and the full run of
       reports/size-dcs_cdcal_buf_1.md, in which every step ran signoff's logic check. The committed
       cell's failing items stay open under ``decalsize:logic:dcs_cdcal_buf_1/tt/verilog/Y_N`` and
       ``decalsize:logic:dcs_cdcal_buf_1/ss/verilog/Y``.
   * - S6
     - The generator draws drc errors at sizes that the sizer can reach: licon.2 on the trial CDL,
       poly.4 and met1.4 on four drawn size sets, and poly.1a and li.1 on a spread of sizes. It also
       refused an n and a p finger whose widths sum over 1.315 um.
     - mended. The discrete model draws every size of the spread, dcs_case_poly4 and the speed cases,
       each drc- and lvs-clean (reports/layout.md section 7).
     - A generated layout that fails drc is a generator defect, kept as a case in tests/cases and
       judged by ``signoff run signoff/cases.toml --only drc,lvs`` in the cases stage of .ci/run.
       Each rule of the model has a ctest case at and just past its limit.
     - signoff/cases.toml in the cases stage of .ci/run, and reports/layout.md sections 4 and 7.
       ``plan:row:layout_speed`` keeps the model's speed open.
   * - S7
     - Rows judged by spec name alone hide a step that breaks tt under a key pending for ss, and at
       1 GHz the worst delay is undefined at ss.
     - answered for the hold bench
     - Each hold-bench row holds one corner, so each pending key names one case with its figure. The
       bench prints whether every checked evaluate resolves, and a resolve delay only where all do.
     - The rows of signoff/decalsize.limits.toml and the ``decalsize:spec:*_tt`` and ``*_ss`` rows
       of signoff/pending. The sizer takes the worst delay over the pairs at which the start
       resolves, and a step that does not resolve at one of them is rejected: ctest cases
       ``size_worst_delay_both_orders``, ``size_unresolved_refused``,
       ``size_delay_past_bound_refused`` and ``size_delay_within_bound_accepted``, and the fault
       ``worst_delay_swap``.
   * - S8
     - In parking Z a stage leaks femtowatts, and gmin across the reverse-biased junctions moves the
       figure by about 6 % between 1e-17 and 1e-18, so a fixed gmin pair fails the 1 % rule.
     - answered
     - The gmin pair starts at 1e-17 and 1e-18 and steps down a decade until its two points agree
       within 1 %, to 1e-21 at most. The pair used is printed, and no agreement is an error. abstol is
       1e-18 A.
     - benches/sleep_leakage.py and tests/test_sleep_leakage.py (a pair just past 1 % steps down, a
       pair that never agrees fails). tests/sleep_currents.py compares parking E with the devices'
       own currents in the sleep_currents stage of .ci/run.
   * - S9
     - In a trial block OpenROAD's detailed router finds no access point for pin A of
       dcs_cdcal_buf_1, whose only on-track li1 crossing lies under met1 of other nets.
     - answered
     - Each signal pin has an on-track crossing where the router lands on the pin's own met1, or on
       its li1 through an mcon and met1 landing clear of other nets, in every row orientation. A met1
       lane of the least width runs from it to a cell edge, because the router also needs a met1
       exit and the met2 bars leave no room to rise inside a CDCAL cell. The z3 model states the
       point, and ``decalsize layout`` finds it again on the drawn cell before it writes the views.
       The block places cells two sites apart with dcs_tap_1 in the gaps, where pins rise to met2.
     - ctest cases ``pin_access_minimum`` (the all-minimum buffer, every pin in N, FS, FN and S),
       ``trial_pin_blocked`` (the trial's pin A and met1, no point found), ``access_point_spacing``,
       ``access_point_lane`` and ``access_point_own_metal``. The routed block of doc/block.md, with no DRT-0073 and no
       violation, passes signoff's routed check in every ``signoff run``.

4. Third review
===============

The third review read the change of the plan that replaced the geometric layout model by the discrete
model of architecture.md section 5.2. Its cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 30 23

   * - id
     - failing case
     - status
     - rule for the part
     - covered by, or kept open by
   * - S10
     - The start misreads the routed block at tt and ss, and the block's q margin gives the sizer no
       direction.
     - answered; the block reads every cycle at tt and ss at 400 MHz
     - A repair phase raises a deficit until every required row passes, within the area bound, and
       its result starts the leakage search. The deficit is the logic deficit of S5 and the distance
       of the least high level of the CDCAL stage outputs under 0.75 vdd at tt and ss, which
       benches/block_function.sp prints with the stage and cycle that set it. Each evaluation
       places, routes and extracts the block with the candidate, and the floorplan takes its width
       from the cells. Within the first start's 12 sites the repair phase raised the level at ss
       from 0.064 V to 0.125 V only, so the start is chosen for the block, in 17 sites, from
       evaluations of candidate sizes. block/load.py names the stage outputs for the bench by
       their structure, so that a new placement reads the right nets.
     - ctest cases ``size_block_deficit_falls_accepted``, ``size_block_deficit_breaking_row_rejected``,
       ``size_block_figure_missing_fails``, ``size_block_repair_ends_at_zero`` and
       ``size_deck_root_set``; the stage-level cases of tests/test_block_function.py (a level at
       0.75 vdd passes and one 1 mV under fails, at 1.8 V and 1.6 V); the cases
       ``test_pulldown_of_two_fingers`` and ``test_pulldown_of_two_gates`` of
       tests/test_block_load.py; the repair run of reports/size-dcs_cdcal_buf_1.md section 6; the
       evaluations of reports/start.md section 4 and the signoff run of reports/block.md
       section 8, where block_function, block_wake and the stage-level rows pass at tt and ss.
   * - S11
     - Rule clauses only between different nets bring back errors already mended: two mcons of one
       net 0.115 um apart, licon.2 between gate contacts of one net, a 75 nm poly neck, licon.14 to a
       neighbouring diffusion.
     - answered
     - Rules blind to nets (mcon.2, licon.2, licon.14, licon.9 with psdm.5a, poly.4) forbid a pair of
       positions for any nets unless the two coincide. The least width and least area of one net's
       merged shapes, and spacing after the notch filling, are judged on the drawn layout, and each
       fault goes back to z3 as a clause (reports/layout.md section 7.3).
     - ctest cases ``rule_mcon_spacing``, ``rule_licon_spacing`` and ``rule_licon_to_diffusion``
       (one net too, at the rule and 5 nm closer), ``rule_li_spacing``, ``rule_met1_spacing``,
       ``neck_least_width``, ``neck_notch_fill``, ``neck_corner_overlap``, ``neck_joint``,
       ``area_least`` and ``spacing_drawn``; the layout study's drc
       of every layout the discrete model draws (reports/layout.md section 7.5)
   * - S12
     - The sizer's first pulldown step draws a finger set that is refuted up to 14 sites and unknown
       at 15, and an unknown ends the run.
     - answered
     - The sizer passes its area bound to ``decalsize layout --widest`` as the widest width. Refuted
       up to it exits with status 3 and a message of its own, and unknown within it exits with
       status 1. The sizer rejects the one step and ends the run on the other.
     - ctest cases ``widest_refuted``, ``widest_drawn_at_widest``, ``widest_unknown_within``,
       ``widest_exit_status``, ``size_refuted_is_rejected_step`` and
       ``size_unknown_layout_ends_run``. In the first full run of reports/size-dcs_cdcal_buf_1.md
       the steps to two fingers are refuted up to the first start's 12 sites and rejected, and in
       the run of its section 7 the steps to a third finger up to the 17 sites of c7.
   * - S13
     - A gate in seconds, an rlimit per width while a call refutes several widths, and reduction steps
       outside the count make the layout's limit neither a count nor a bound on the call.
     - answered for the discrete model
     - One count bounds the whole call, widths and reduction steps together. A check that ends unknown
       or a spent count in the width search ends the call with a message. The time is printed and
       never tested.
     - ctest cases ``discrete_count_one_fails`` and ``discrete_no_width_fits``; the count and CPU time
       of every call in reports/layout.md section 7.5. The count is not set to the plan's 10 s, and
       ``plan:row:layout_speed`` keeps that open.
   * - S14
     - Splitting a cell of more than sixteen fingers and abutting the parts leaves foot, head, PC and
       PCBAR open across the seams.
     - open
     - Only the placement is split at the articulation points of the diffusion graph; the whole cell
       is routed in one model with the parts' slots fixed.
     - ``plan:row:layout_split``. No cell of the library has more than sixteen fingers yet.

5. Cases found in use
=====================

The cases found after the reviews, in pipelines of the cell and in its documents, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 30 23

   * - id
     - failing case
     - status
     - rule for the part
     - covered by, or kept open by
   * - C1
     - At tt at 1 GHz a chain of four cells misreads 5 of 56 samples and the routed block 8 of 16.
     - open
     - Both are rows. Three larger attempts broke other rows.
     - ``decalsize:spec:chain_function_1ghz_tt``, ``decalsize:spec:block_function_1ghz_tt``
   * - C2
     - Held levels were given without their rail-to-rail inputs, loads unstated, power-up order unsaid.
     - answered
     - The datasheet states inputs, loads and order.
     - doc/datasheets/dcs_cdcal_buf_1.md sections 2 and 5
