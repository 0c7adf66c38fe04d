# Routed block runs

## 1. Runs

The figures below come from `make block` at commit a77539b on an 8-core machine, with the cell views
of `make all` at the same commit, and from `signoff run signoff/decalsize.toml` on that build.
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
| signal wire length | 139.59 um on 12 nets |
| pc wire | 17.74 um, met2 7.22 um and met3 10.52 um |
| pcbar wire | 18.48 um, met2 2.00 um and met3 16.48 um |
| detailed router violations | 0 after its last iteration |
| DRT-0073 | none |

From the sizes alone, the core is 48 x 0.46 um by 2 x 2.38 um, 22.08 x 4.76 um or 105.10 um2. Its cells are four
buffers of 5.52 um, two inverters of 1.38 um and two taps of 0.46 um, 25.76 um of row at 2.38 um or
61.31 um2, which gives 58.3 %. The router's own log gives a total wire length of 141 um, 1.4 um more
than the 139.59 um summed from its report of each net. The difference was not traced.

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
| function_ok_400mhz | 1 | 0 |
| function_errors_400mhz, of 16 cycles | 0 | 10 |
| function_margin_v_400mhz | 0.36 V | -1.28 V |
| wake_follows_400mhz | 1 | 0 |
| wake_cycles_400mhz | 2 | not printed |

At tt q reads d two cycles late in every checked cycle, and after four cycles in parking Z it follows
d from s1's first evaluate, two cycles on. At ss s1 does not resolve within its evaluate on cycles
whose data changes. A run of the same deck with probes on the stage outputs read x1_n at 0.66 V at the
end of evaluate 8, where it should stand near 1.4 V. The routed wires add to each stage's load, 16.9
um on x1 and 20.5 um on x1_n. The hold bench's single stage with 2 fF loads resolves at ss in 787 ps of
the 1250 ps evaluate. The rows block_function_400mhz_ss and block_wake_400mhz_ss stand in
signoff/pending until the sizer (order of work, step 5) sizes the buffer for the block.

The phase_swap fault swaps PC and PCBAR on s2 in the block's netlist, rebuilds the block and fails
block_function_400mhz_tt. It passed in the faults check of the same signoff run.
