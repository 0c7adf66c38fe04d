# dcs_cdcal_buf_1

## 1. Description

dcs_cdcal_buf_1 is a clocked differential cascode adiabatic logic (CDCAL) buffer with dual-rail inputs
and outputs, powered from the power clocks PC and PCBAR alone. MN1 and MN2 pull Y_N and Y down to the
foot node, which MN3 joins to PCBAR. MP1 and MP2 cross-couple Y_N and Y up from the head node, which
MP3 joins to PC. The cell evaluates while PC is in its upper half and holds its outputs, floating, in
the other half.

## 2. Ports

The cell's ports are listed below.

| port | direction | function |
|---|---|---|
| A, A_N | input | dual-rail data; A_N is the complement of A and may swap in hold |
| PC, PCBAR | input | power clocks, vdd/2 (1 + sin 2 pi f t) and vdd/2 (1 - sin 2 pi f t) |
| Y, Y_N | output | dual-rail outputs, driven from PC and PCBAR only |
| VPWR, VGND | supply | rails of the template; no device of the cell uses them |
| VPB, VNB | bias | n-well and substrate, tied to VPWR and VGND |

VPWR and VPB must reach vdd before PC and PCBAR rise from 0 V. PC is the source of MP3, whose body
is the n-well on VPB, so a power clock above an unpowered VPB forward-biases that junction.

## 3. Function

The outputs follow the table below. A and A_N must be complementary, and PC and PCBAR must switch
against each other (signoff's `legal`).

| PC | A | Y | Y_N |
|---|---|---|---|
| upper half, evaluate | 1 | 1 | 0 |
| upper half, evaluate | 0 | 0 | 1 |
| lower half, hold | any | held | held |

The stated levels of a held output are 0.65 V at most for a 0 and 1.15 V at least for a 1, under
signoff's step clocks (reports/held-levels.md).

## 4. Sizes and layout

The cell is drawn at the start of architecture.md section 5.1, with the sizes below. They were chosen
so that the extracted routed block reads every cycle at tt and ss at 400 MHz and the sleep bench gives
every figure of architecture.md section 6 (reports/start.md section 4). No sizing run has written a
tuned cell, so no tuned sizes exist yet. Larger candidates that read a chain of the cell at 1 GHz are
recorded in reports/start.md section 5. None of them keeps every row that these sizes meet.

| group | devices | fingers | finger width, um | length, um |
|---|---|---|---|---|
| pulldown | MN1, MN2 | 2 | 0.61 | 0.15 |
| foot | MN3 | 2 | 0.61 | 0.15 |
| latch | MP1, MP2 | 1 | 0.70 | 0.15 |
| head | MP3 | 3 | 0.77 | 0.15 |

The layout below is 17 sites wide, 7.82 um by 2.38 um, 18.612 um2. It was rendered by
`make datasheet-picture` from the GDS that `signoff extract` writes of build/layout/dcs_cdcal_buf_1.mag.
The pink bars are the met2 power clocks, PC above and PCBAR below.

![dcs_cdcal_buf_1 layout](dcs_cdcal_buf_1.png)

## 5. Figures

The figures below come from `signoff run signoff/decalsize.toml` on the views of commit 6e1c646, on
the extracted cell, with A and A_N from rail-to-rail sources, 2 fF on each output and an identical
stage as load (benches/cdcal_hold.sp). The resolve
delay runs from PC rising through vdd/2 to the right output crossing 1.15 V. Leakage is taken at tt,
where the sizer takes its objective. A dash is a figure that the bench does not print, where an
evaluate does not resolve.

| figure | tt 400 MHz | tt 1 GHz | ss 400 MHz | ss 1 GHz |
|---|---|---|---|---|
| resolve delay, ps | 550.5 | 341.3 | 695.5 | - |
| energy per cycle, unchanged data, fJ | 1.636 | 2.094 | 1.480 | 2.080 |
| energy per cycle, changed data, fJ | 20.052 | 21.851 | 18.778 | 14.661 |
| lowest held high after a swap, V | 1.210 | 1.031 | 1.089 | 0.601 |
| highest held low after a swap, V | 0.313 | 0.256 | 0.230 | 0.166 |
| a second stage reads every cycle | yes | yes | yes | no |

The sleep leakage at tt is listed below. The bench withheld no figure.

| state | leakage |
|---|---|
| parking Z, inputs from a parked stage, mean over held values | 7.344 fW |
| parking E, inputs at the rails, mean | 2.958 pW |
| parking H, inputs at the rails, mean | 7.853 pW |

Before and after tuning cannot be compared yet, as no run wrote a tuned cell.

A stage in a pipeline takes A and A_N from another dcs_cdcal_buf_1, whose held levels lie between
the rails. The table below gives the figures of two such pipelines from `signoff run` at the commit
that holds this datasheet. The chain is benches/cdcal_chain.sp, four cells on alternating phases
with a fifth as load and 2 fF on every output, whose first stage takes rail-to-rail inputs. The block
is the routed block of reports/block.md section 8, whose stage outputs carry their routed loads, at
most 8.07 fF a net with the cells' own capacitance. Counts are of samples or cycles read wrong.

| pipeline | tt 400 MHz | tt 1 GHz | ss 400 MHz | ss 1 GHz |
|---|---|---|---|---|
| four-stage chain, of 56 samples | 0 | 5 | 0 | 24 |
| routed block, of 16 cycles | 0 | 8 | 0 | 9 |

architecture.md section 5.3 names 400 MHz and 1 GHz. At 400 MHz both pipelines read every sample at
tt and ss. At tt at 1 GHz a stage driven by another stage ends its evaluate lower than the stage that
drives it after a flip that follows a run, and the third and fourth stages of the chain misread.
The rows of the chain and of the block at tt at 1 GHz stand unmet in signoff/pending after three
recorded attempts (reports/start.md section 5). The cell also holds the high at ss at 400 MHz at
1.089 V and at tt at 1 GHz at 1.031 V, under the 1.10 V rows, and at 1 GHz at ss a second stage
misreads.

When A and A_N come from another dcs_cdcal_buf_1, the held low at tt at 400 MHz is over the 0.35 V
row. In stages s2 to s4 of the chain it reaches 0.374 V, read from the chain's waveforms at tt at
400 MHz, as ngspice's wrdata writes them, at the end of each hold with a swap, T/50 before the stage's
PC returns to mid-rail, as the hold bench reads it. The first stage, with rail-to-rail inputs, holds
0.315 V there.

The figures hold with the loads named above. A larger load is not specified. With 8.07 fF added to
both outputs of a stage driven by another dcs_cdcal_buf_1, the next stage misreads at ss at 400 MHz
when a flip follows a run, 4 of 14 cycles in the chain. With 8.07 fF added to every output of the
chain, 16 of its 56 samples misread at ss at 400 MHz. Both runs are copies of benches/cdcal_chain.sp
at ss with the capacitors added to the deck.

signoff's logic check fails the cell after one or two input swaps in one hold (reports/start.md
section 4), and those items stand in signoff/pending.
