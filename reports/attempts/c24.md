# Attempt c24: two latch fingers, four head fingers

## 1. Candidate

This is one of the three recorded attempts at the rows chain_function_1ghz_tt and
block_function_1ghz_tt of signoff/decalsize.limits.toml, which the start c6 misses
(reports/start.md section 5). Its sizes are listed below.

| group | devices | fingers x um |
|---|---|---|
| pulldown | MN1, MN2 | 2 x 0.61 |
| foot | MN3 | 3 x 0.61 |
| latch | MP1, MP2 | 2 x 0.70 |
| head | MP3 | 4 x 0.77 |
| width, sites | | 21 |

## 2. Runs

The candidate's CDL is cells/dcs_cdcal_buf_1.cdl with the sizes above. It was drawn by
`decalsize layout dcs_cdcal_buf_1 --cells DIR --first-sites 21` with the tool of commit 6e33fc2,
extracted by `signoff extract signoff/decalsize.toml dcs_cdcal_buf_1` and simulated by
`signoff sim signoff/decalsize.toml BENCH --corner C` in a copy of the tree. The block was placed,
routed and extracted by the Makefile's block rules with 26 spare sites in block/flow.tcl, as 13
leave no room for the cell's width. The logic items come from
`signoff run signoff/decalsize.toml --only logic` in the same copy.

## 3. Figures

The table gives the candidate's figures beside the start's, from the same benches.

| figure | c6, start | c24 |
|---|---|---|
| chain at tt at 1 GHz, samples wrong of 56 | 5 | 0 |
| least chain level at tt at 1 GHz, V | 0.235 | 1.518 |
| routed block at tt at 1 GHz, cycles wrong of 16 | 8 | 7 |
| routed block at ss at 400 MHz, cycles wrong of 16 | 0 | 3 |
| held high at ss at 400 MHz, V, row 1.10 | 1.089 | 1.151 |
| logic items failing, of 4 | 4 | 4 |

## 4. Result

c24 reads every sample of the chain at tt at 1 GHz, but the routed block misreads 7 cycles there and
3 cycles at ss at 400 MHz, a row that c6 meets. It is not adopted. Its sleep bench was stopped
unfinished once that miss was seen, so it gives no sleep figure.
