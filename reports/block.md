# Routed block runs

## 1. Runs

The figures below come from `make block` on an 8-core machine, with the cell views that the generator
of commit 7246aa4 drew in `make all`, and from `signoff run signoff/decalsize.toml` on that build. The
views are those committed with reports/layout.md section 6.
block/flow.tcl ran OpenROAD 26Q2 on one thread with router seed 1. doc/block.md describes the block.

## 2. Physical figures

flow.tcl writes the figures below to build/block/figures.txt.

| figure | value |
|---|---|
| die | 27.60 x 9.52 um |
| core area | 105.10 um2 |
| cells of the netlist and rule taps | 61.31 um2 |
| utilisation | 58.3 % |
| filler dcs_tap_1 | 40 |
| signal wire length | 136.75 um on 12 nets |
| pc wire | 18.59 um, met2 8.07 um and met3 10.52 um |
| pcbar wire | 22.53 um, met2 4.96 um and met3 17.57 um |
| detailed router violations | 0 after its last iteration |
| DRT-0073 | none |

From the sizes alone, the core is 48 x 0.46 um by 2 x 2.38 um, 22.08 x 4.76 um or 105.10 um2. Its cells are four
buffers of 5.52 um, two inverters of 1.38 um and two taps of 0.46 um, 25.76 um of row at 2.38 um or
61.31 um2, which gives 58.3 %. The router's own log gives a total wire length of 137 um, which it
rounds to the micron, against the 136.75 um summed from its report of each net.

`make block` took 5 s, the flow, the GDS merge and the extraction together. Net x4 has a single pin,
s4's Y, and carries no wire.

## 3. Routed check

signoff's routed check passed all six items on this block. It found dcs_cdcal_buf_1, dcs_inv_1 and
dcs_tap_1 as now drawn, matched 28 devices in LVS, and found no violation in Magic's DRC or in the
kit's KLayout deck.

A first run of the same flow had the cells' PC and PCBAR met1 in their LEF pins. The router then
dropped via1 cuts on that met1 beside the cell's own via1, and KLayout reported via.1a_b four times.
The LEF now offers the met2 bars alone.

## 4. Function

benches/block_function.sp gave the figures below on the extracted block.

| figure | tt | ss |
|---|---|---|
| function_ok_400mhz | 0 | 0 |
| function_errors_400mhz, of 16 cycles | 2 | 9 |
| function_margin_v_400mhz | -1.44 V | -1.28 V |
| wake_follows_400mhz | 1 | 0 |
| wake_cycles_400mhz | 15 | not printed |

At tt q reads d two cycles late except on cycles 8 and 17, where a lone 0 between two 1s reads as 1.
A run of the deck with probes on the stage outputs read the high of x1_n, x2_n and x3_n at 1.37, 1.34
and 1.20 V on a flip that follows a flip, where they stand near 1.55 V otherwise, so that s4 keeps
its 1. The same block with the cell views of commit 3f0705c read every cycle right, with a margin of
0.36 V. The row block_function_400mhz_tt stands in signoff/pending. At ss s1 does not resolve within
its evaluate on cycles whose data changes. With the views of commit 3f0705c, a run of the same deck
with probes on the stage outputs read x1_n at 0.66 V at the end of evaluate 8, where it should stand
near 1.4 V. The routed wires add to each stage's load, now 14.63 um on x1 and 19.65 um on x1_n. The
hold bench's single stage with 2 fF loads resolves at ss in 769 ps of the 1250 ps evaluate. The rows
block_function_400mhz_ss and block_wake_400mhz_ss stand in signoff/pending until the sizer (order of
work, step 5) sizes the buffer for the block.

The phase_swap fault swaps PC and PCBAR on s2 in the block's netlist, rebuilds the block and fails
block_function_400mhz_tt. With the views of commit 3f0705c it passed in the faults check. With the
present views that row fails without the fault, so signoff cannot judge it, and
decalsize:faults:phase_swap stands in signoff/pending.

## 5. Views of the discrete model

The figures below come from `make block` and `signoff run signoff/decalsize.toml` on the same 8-core
machine, with the cell views that the discrete model of reports/layout.md section 8 drew in `make all`.
dcs_cdcal_buf_1 keeps 12 sites and dcs_inv_1 3 sites, so the floorplan and placement are as before.

| figure | value |
|---|---|
| signal wire length | 177.23 um on 12 nets |
| pc wire | 17.97 um, met2 6.08 um and met3 11.89 um |
| pcbar wire | 18.48 um, met2 2.00 um and met3 16.48 um |
| x1 and x1_n wire | 9.59 um and 19.82 um |
| detailed router violations | 0 after its last iteration |
| utilisation | 58.3 % |

signoff's routed check passed all six items. benches/block_function.sp gave the figures below on the
extracted block.

| figure | tt | ss |
|---|---|---|
| function_ok_400mhz | 1 | 0 |
| function_errors_400mhz, of 16 cycles | 0 | 7 |
| function_margin_v_400mhz | 0.36 V | -1.28 V |
| wake_follows_400mhz | 1 | 0 |
| wake_cycles_400mhz | 2 | not printed |

At tt the block reads every checked cycle right and follows d two cycles after waking from parking Z,
so block_function_400mhz_tt and block_wake_400mhz_tt pass. The margin of 0.36 V is q's, from a static
inverter, as with the views of commit 3f0705c. The phase_swap fault fails block_function_400mhz_tt, so
signoff judges it again and it passes in the faults check. At ss the block misreads 7 of 16 cycles, where
it misread 9 with the views of commit 7246aa4, and block_function_400mhz_ss and block_wake_400mhz_ss
stay in signoff/pending for the sizer.


## 6. Stage levels and load

The figures below come from `signoff sim signoff/decalsize.toml block_function` and from the same
command on benches/cdcal_load.sp, at each corner, on the block of section 5 and the views of commit
ab268a2. benches/block_function.sp now samples, at the end of each stage's evaluate in every checked
cycle, the output of that stage that should be high. The least of those samples is the least stage
level. Its row asks for 0.75 vdd, 1.35 V at tt and 1.20 V at ss.

| figure | tt | ss |
|---|---|---|
| least stage level, V | 1.506 | 0.064 |
| stage and cycle that set it | s4, cycle 9 | s4, cycle 14 |
| stage_level_ok_400mhz | 1 | 0 |

At ss, s1 stays at 1.37 V or more and s2 at 1.21 V or more on every checked cycle. The first level
under the row is s3's, 0.100 V on cycle 6, and the wrong data then runs on to s4. s1 resolves at ss in
the present views, where section 4 found it did not with the views of commit 3f0705c.

block/load.py finds the greatest extracted load of a CDCAL output in the block on x3_n, 6.25 fF,
counting every capacitor on the net, the cells' own included. benches/cdcal_load.sp drives that load
from one dcs_cdcal_buf_1 with data that flips every cycle.

| figure | tt | ss | row |
|---|---|---|---|
| lowest held high after a swap, V | 1.399 | 1.066 | at least 1.10 |
| highest held low after a swap, V | 0.358 | 0.263 | at most 0.35 |
| outputs match the model | 1 | 1 | 1 |
| second stage reads every cycle | 1 | 0 | 1 |
| resolve delay, ps | 652.5 | 966.5 | none |

The held low at tt misses with 2 fF as well, 0.363 V, so the flips set it rather than the load. At ss
the load takes the held high under its row and the second stage misreads, where 2 fF meets every row.
The three missed rows stand in signoff/pending.

## 7. Study over frequency

The table gives the least stage level and the misread count of the block at each frequency, from
`signoff sim signoff/decalsize.toml block_function --corner C --at freq=F` on the same block. The
400 MHz figures are those of the rows, and the others are stretch rows of the limits file.

| frequency | tt least level, V | tt cycles wrong, of 16 | ss least level, V | ss cycles wrong, of 16 |
|---|---|---|---|---|
| 400 MHz | 1.506 | 0 | 0.064 | 7 |
| 600 MHz | 0.209 | 4 | 0.013 | 9 |
| 800 MHz | 0.136 | 8 | -0.008 | 8 |
| 1 GHz | -0.036 | 9 | 0.002 | 8 |

The block reads every cycle only at tt 400 MHz. The repair phase of architecture.md section 5.1, which
would raise the least stage level at ss, is not built yet (signoff/pending).

## 8. Start for the routed block

The figures below come from `make block` and `signoff run signoff/decalsize.toml` on an 8-core
machine, with the views of commit 6e1c646. There dcs_cdcal_buf_1 is the start of reports/start.md
section 4, c6, 17 sites wide, and every LEF carries its cell's mcon and via1 cuts as obstructions
(commit 6ae25e1). Without those obstructions the router dropped an mcon on Y's li1 of s2, 0.06 um
from the cell's own mcon, and the routed check failed on mcon.2. No run time is given, because
other runs shared the machine. The floorplan takes its core from the cells.

| figure | value |
|---|---|
| core area | 127.00 um2 |
| cells of the netlist and rule taps | 83.21 um2 |
| utilisation | 65.5 % |
| signal wire length | 175.41 um on 12 nets |
| detailed router violations | 0 after its last iteration |

signoff's routed check passed all six items. The table gives the function figures of
benches/block_function.sp at 400 MHz.

| figure | tt | ss | row |
|---|---|---|---|
| function_errors_400mhz, of 16 cycles | 0 | 0 | 0 |
| function_margin_v_400mhz | 0.360 V | 0.320 V | none |
| wake_follows_400mhz | 1 | 1 | 1 |
| wake_cycles_400mhz | 2 | 2 | none |
| least stage level, V | 1.501 | 1.258 | 1.35 at tt, 1.20 at ss |
| stage and cycle that set it | s4, cycle 9 | s1, cycle 17 | |

block_function, block_wake and the stage-level rows pass at tt and ss at 400 MHz. The study over
frequency gives the figures below, from the same run.

| frequency | tt least level, V | tt cycles wrong, of 16 | ss least level, V | ss cycles wrong, of 16 |
|---|---|---|---|---|
| 400 MHz | 1.501 | 0 | 1.258 | 0 |
| 600 MHz | 1.486 | 0 | 0.107 | 8 |
| 800 MHz | 0.214 | 4 | 0.064 | 11 |
| 1 GHz | 0.111 | 8 | -0.046 | 9 |

c7, the start before c6, read the block at tt at 800 MHz with no cycle wrong (views of commit
1f7fe4b); c6 misreads 4 there. The count at tt at 1 GHz is the row block_function_1ghz_tt, which
stands unmet in signoff/pending after three recorded attempts (reports/start.md section 5).

block/load.py finds the greatest load on x1, 8.07 fF. benches/cdcal_load.sp gives the figures below.

| figure | tt | ss | row |
|---|---|---|---|
| lowest held high after a swap, V | 1.360 | 1.063 | at least 1.10 |
| highest held low after a swap, V | 0.365 | 0.289 | at most 0.35 |
| outputs match the model | 1 | 1 | 1 |
| second stage reads every cycle | 1 | 1 | 1 |
| resolve delay, ps | 647.6 | 911.1 | none |

The held low at tt and the held high at ss miss their rows, as with c7 and the first start, and
stand in signoff/pending.

The row plan's spare sites are a constant of block/flow.tcl, 13 sites for the taps that tapcell adds
at 14 um and their gaps. With 17-site buffers the block's own plan needs 5 of them, but a row of four
cells, both inverters and two buffers, finds no room between the taps at 13, nor at 28, and fits
at 31. The flow
cases of tests/test_block_flow.py that put both inverters in one row at 13 spare sites
(test_cell_without_r0_stops and test_cell_without_mx_stops) therefore stop on the room before the
orientation check, and stay in as listed misses, marked as expected failures. Cases of the same plans
with 31 spare sites reach the orientation check and stop there as they should. The cases of one site
short and just long enough now sit at 4 and 5 spare sites.
