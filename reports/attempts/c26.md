# Attempt c26: two latch fingers, four foot and five head fingers

## 1. Candidate

This is one of the three recorded attempts at the rows chain_function_1ghz_tt and
block_function_1ghz_tt of signoff/decalsize.limits.toml, which the start c6 misses
(reports/start.md section 5). Its sizes are listed below.

| group | devices | fingers x um |
|---|---|---|
| pulldown | MN1, MN2 | 2 x 0.61 |
| foot | MN3 | 4 x 0.61 |
| latch | MP1, MP2 | 2 x 0.70 |
| head | MP3 | 5 x 0.77 |
| width, sites | | 23 |

## 2. Runs

The candidate's CDL is cells/dcs_cdcal_buf_1.cdl with the sizes above. It was drawn by
`decalsize layout dcs_cdcal_buf_1 --cells DIR --first-sites 23` with the tool of commit 6e33fc2,
extracted by `signoff extract signoff/decalsize.toml dcs_cdcal_buf_1` and simulated by
`signoff sim signoff/decalsize.toml BENCH --corner C` in a copy of the tree. The block was placed,
routed and extracted by the Makefile's block rules with 31 spare sites in block/flow.tcl, as 13
leave no room for the cell's width. The logic items come from
`signoff run signoff/decalsize.toml --only logic` in the same copy. The
sleep bench was started by `signoff sim` and stopped after 26 min of one core, unfinished. The chain E
group of the sleep deck, alone in a copy of the deck that signoff wrote for c25, with c26's extracted
cell and step 1 cut to 2000 s, was run with ngspice outside signoff for c6, c25 and c26.

## 3. Figures

The table gives the candidate's figures beside the start's, from the same benches.

| figure | c6, start | c26 |
|---|---|---|
| chain at tt at 1 GHz, samples wrong of 56 | 5 | 0 |
| least chain level at tt at 1 GHz, V | 0.235 | 1.550 |
| routed block at tt at 1 GHz, cycles wrong of 16 | 8 | 4 |
| routed block at ss at 400 MHz, cycles wrong of 16 | 0 | 0 |
| held high at ss at 400 MHz, V, row 1.10 | 1.089 | 1.083 |
| logic items failing, of 4 | 4 | 4 |
| chain E group of the sleep deck to 2000 s, one core, s | 7.3 | 59.6 |

## 4. Result

c26 reads every sample of the chain at tt at 1 GHz with the most margin of the three attempts, and
the routed block misreads the fewest cycles there, 4 of 16. Its four foot fingers share more charge
with the held high when the inputs swap. Its sleep bench had not ended after 26 min of one core. The
chain E group alone took 59.6 s against 46.3 s for c25 and 7.3 s for c6, and that group set c25's
45 min, so c26's bench would run past signoff's 30 min. It is not adopted.
