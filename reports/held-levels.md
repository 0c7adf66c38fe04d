# Held levels of dcs_cdcal_buf_1

## 1. Run

The figures below come from benches/cdcal_hold.sp as `signoff run signoff/decalsize.toml` ran it on the
extracted dcs_cdcal_buf_1 of the commit that holds this report (10 sites, all devices 0.42/0.15 um). The run folders are
build/signoff/decalsize/spec/cdcal_hold/tt and ss. The power clocks are sinusoidal, PC = vdd/2
(1 + sin 2 pi f t), each output carries 2 fF, and A and A_N swap in hold.

## 2. Results

The table lists the bench's figures at both corners and both frequencies.

| figure | tt 400 MHz | ss 400 MHz | tt 1 GHz | ss 1 GHz | limit |
|---|---|---|---|---|---|
| lowest held high after a swap, V | 1.324 | 0.627 | 0.538 | 0.251 | at least 1.10 |
| highest held low after a swap, V | 0.334 | 0.220 | 0.259 | 0.216 | at most 0.35 |
| swing at the end of evaluate, V | 1.168 | 0.459 | 0.180 | -0.252 | none yet |
| droop of the held high over a hold, V | 0.233 | 0.219 | 0.262 | 0.198 | reported |
| outputs match the Verilog model at every checked cycle | 1 | 0 | 0 | 0 | at least 1 |
| second stage resolves at every checked cycle | 1 | 0 | 0 | 0 | at least 1 |

At tt 400 MHz every row is met. The held lows meet their row everywhere, and the other rows fail at ss and at 1 GHz. Every unmet row
stands in signoff/pending. The unsized start cannot recharge head through a 0.42 um MP3 within an evaluate
phase at 1 GHz, and at ss it fails at 400 MHz too. Widening MP3 and the pull-down devices is the sizer's
task.

## 3. Stated levels

signoff's logic check drives PC and PCBAR as steps and swaps A three times within one hold. It reports
a level only where a step fails, so the stated levels were stepped in `signoff run --only logic` on the
layout of commit b2bb00c until each side failed. The worst held low was 0.682 V (Y_N at tt, step 35) and
the worst held high 0.993 V (Y at ss). The layout of this commit passed the logic check at the stated
levels; the stepping was not repeated on it. The cell states the levels below in signoff/decalsize.toml, rounded outward to
0.05 V from those figures.

| output | highest 0 | lowest 1 |
|---|---|---|
| Y, Y_N | 0.70 V | 0.95 V |

These levels hold for signoff's step clocks only. Under the bench's sinusoidal clocks at ss the held
high falls to 0.627 V, below both the stated 0.95 V and vdd/2, so the cell as drawn fails at ss, and the
rows of section 2 stay open. The levels also move with every layout, because the foot net's wiring takes
part in the charge sharing.

## 4. Hand calculation

tests/hand_calc_run.sh compares the tt 400 MHz point with a hand calculation of the charge that the
swap shares between Y and the foot, with the capacitances read from the extracted netlist of the same
run. The bench measured a drop of 151.9 mV and the calculation gives 176.8 mV, a ratio of 1.16 within
the 30 % tolerance.
