# Held levels of dcs_cdcal_buf_1

## 1. Run

The figures below come from benches/cdcal_hold.sp as `signoff run signoff/decalsize.toml` ran it on the
extracted dcs_cdcal_buf_1 of commit 549a65f, the start of reports/start.md (12 sites). The run folders
are build/signoff/decalsize/spec/cdcal_hold/tt and ss. The power clocks are sinusoidal, PC = vdd/2
(1 + sin 2 pi f t), each output carries 2 fF, and A and A_N swap in hold.

## 2. Results

The table lists the bench's figures at both corners and both frequencies.

| figure | tt 400 MHz | ss 400 MHz | tt 1 GHz | ss 1 GHz | limit |
|---|---|---|---|---|---|
| lowest held high after a swap, V | 1.339 | 1.207 | 1.111 | 0.414 | at least 1.10 |
| highest held low after a swap, V | 0.322 | 0.245 | 0.262 | 0.231 | at most 0.35 |
| swing at the end of evaluate, V | 1.146 | 1.089 | 0.966 | -0.034 | none yet |
| droop of the held high over a hold, V | 0.196 | 0.176 | 0.194 | 0.164 | reported |
| outputs match the Verilog model at every checked cycle | 1 | 1 | 1 | 0 | at least 1 |
| second stage resolves at every checked cycle | 1 | 1 | 0 | 0 | at least 1 |

Every 400 MHz row is met at both corners. At 1 GHz the held high fails at ss, the second stage fails
at both corners, and the function row fails at ss. Each unmet row stands in signoff/pending under a key that
names its corner.

## 3. Stated levels

signoff's logic check drives PC and PCBAR as steps and swaps A three times within one hold. It reports
a level only where a step fails, so each stated level was bisected in `signoff run --only logic` on this
layout, the other level held loose, until the step failed. The worst held low was 0.641 V (Y_N at tt,
step 35) and the worst held high 1.154 V (Y at ss, step 35). The cell states the levels below in
signoff/decalsize.toml, rounded outward to 0.05 V from those figures.

| output | highest 0 | lowest 1 |
|---|---|---|
| Y, Y_N | 0.65 V | 1.15 V |

The lowest 1 is also the resolve level of benches/cdcal_hold.sp, from which the bench measures the
resolve delay. These levels hold for signoff's step clocks. Under the bench's sinusoidal clocks at
ss 1 GHz the held high falls to 0.414 V, and that row stays open. The levels move with every layout,
because the foot net's wiring takes part in the charge sharing.

## 4. Hand calculation

tests/hand_calc_run.sh compares the tt 400 MHz point with a hand calculation of the charge that the
swap shares between Y and the foot, with the capacitances read from the extracted netlist of the same
run. On the run of section 1 the bench measured a drop of 133.3 mV and the calculation gives 164.1 mV, a
ratio of 1.23 within the 30 % tolerance.

## 5. The discrete model's layout

The discrete model of reports/layout.md section 7 draws dcs_cdcal_buf_1 at the same sizes and 12 sites,
with other wiring. The figures below come from benches/cdcal_hold.sp as `signoff run
signoff/decalsize.toml` ran it on the extracted cell drawn by that model, beside those of section 2.

| figure | tt 400 MHz | ss 400 MHz | tt 1 GHz | ss 1 GHz | limit |
|---|---|---|---|---|---|
| lowest held high after a swap, V | 1.293 | 1.171 | 1.107 | 0.452 | at least 1.10 |
| highest held low after a swap, V | 0.345 | 0.253 | 0.273 | 0.218 | at most 0.35 |
| swing at the end of evaluate, V | 1.133 | 1.085 | 1.044 | 0.070 | none yet |
| droop of the held high over a hold, V | 0.252 | 0.225 | 0.273 | 0.218 | reported |
| outputs match the Verilog model at every checked cycle | 1 | 1 | 1 | 0 | at least 1 |
| second stage resolves at every checked cycle | 1 | 1 | 0 | 0 | at least 1 |
| resolve delay, ps | 548.7 | 711.5 | 355.8 | none | reported |

Every 400 MHz row is still met at both corners. The held high at tt 1 GHz now meets its row, 1.107 V
against 0.940 V on the layout of the model of commit 7246aa4. The held low at tt 400 MHz rose to
0.345 V, 5 mV inside its row. Under signoff's step clocks the held low of Y_N at tt reached 0.730 V
against the stated 0.65 V, where the earlier layout passed, so that item stands in signoff/pending
with both figures.

tests/hand_calc_run.sh on this run gives a drop of 167.7 mV measured against 185.3 mV calculated, a
ratio of 1.10 within the 30 % tolerance. tests/hold_rerun_run.sh gives a resolve delay of 548.67 ps
against 548.68 ps at a tenth of the step, and an energy of 2.4176 fJ supplied against 2.4152 fJ
dissipated in the rerun's transistors and resistors, a ratio of 0.999.
