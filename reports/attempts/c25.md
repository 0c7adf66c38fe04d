# Attempt c25: two latch fingers, three foot and five head fingers

## 1. Candidate

This is one of the three recorded attempts at the rows chain_function_1ghz_tt and
block_function_1ghz_tt of signoff/decalsize.limits.toml, which the start c6 misses
(reports/start.md section 5). Its sizes are listed below.

| group | devices | fingers x um |
|---|---|---|
| pulldown | MN1, MN2 | 2 x 0.61 |
| foot | MN3 | 3 x 0.61 |
| latch | MP1, MP2 | 2 x 0.70 |
| head | MP3 | 5 x 0.77 |
| width, sites | | 22 |

## 2. Runs

The candidate's CDL is cells/dcs_cdcal_buf_1.cdl with the sizes above. It was drawn by
`decalsize layout dcs_cdcal_buf_1 --cells DIR --first-sites 22` with the tool of commit 6e33fc2,
extracted by `signoff extract signoff/decalsize.toml dcs_cdcal_buf_1` and simulated by
`signoff sim signoff/decalsize.toml BENCH --corner C` in a copy of the tree. The block was placed,
routed and extracted by the Makefile's block rules with 31 spare sites in block/flow.tcl, as 13
leave no room for the cell's width. The logic items come from
`signoff run signoff/decalsize.toml --only logic` in the same copy. The
sleep bench was run with ngspice, one thread, outside signoff, on the deck that signoff wrote, and
benches/sleep_leakage.py read its output.

## 3. Figures

The table gives the candidate's figures beside the start's, from the same benches.

| figure | c6, start | c25 |
|---|---|---|
| chain at tt at 1 GHz, samples wrong of 56 | 5 | 0 |
| least chain level at tt at 1 GHz, V | 0.235 | 1.445 |
| routed block at tt at 1 GHz, cycles wrong of 16 | 8 | 6 |
| routed block at ss at 400 MHz, cycles wrong of 16 | 0 | 0 |
| held high at ss at 400 MHz, V, row 1.10 | 1.089 | 1.194 |
| held low under the block load at tt, V, row 0.35 | 0.365 | 0.355 |
| logic items failing, of 4 | 4 | 2 |
| sleep bench at tt, one core, min | 5.2 | 45 |
| sleep rule errors, row 0 | 0 | 28 |

## 4. Result

c25 reads every sample of the chain at tt at 1 GHz and meets every 400 MHz row of the hold and block
benches, but the routed block misreads 6 cycles at tt at 1 GHz. Its sleep bench runs past the 30 min
at which signoff stops a run, and its post counts 28 rule errors. Three H states moved 1.4 to 2.1 mV
over the last decade of step 1 against 1 mV, and the operating points of one H state, the four Z
states and three chain states left their parked solution by 0.6 to 1.8 V. The row sleep_rule_errors,
which c6 meets, fails. It is not adopted.

Each group of the deck was also run alone for step 1, with ngspice outside signoff. To 20000 s the chain
E group, stage 1 parked in H driving stage 2 in E, took 37230 time points at 34 Newton iterations
each, and the other groups together 10090 time points at 2.5, so the chain E group sets the bench's
time.
