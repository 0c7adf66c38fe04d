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
