# Layout runs

## 1. Run

The figures below come from `make all` at the commit that holds this report, on an 8-core machine, where each
`decalsize layout` call runs z3 on one thread with seed 1. The rlimit is 1,000,000,000 for each width
and 20,000,000 for each of at most 8 wire-shortening steps. The elapsed time is the shell's for the
whole `make all` after the tool was built.

## 2. Results

The table lists each cell's width against the lower bound computed outside z3.

| cell | lower bound | widths refuted | width found | wire cost | shortening steps |
|---|---|---|---|---|---|
| dcs_tap_1 | fixed | none | 1 site | none | none |
| dcs_inv_1 | 3 sites | none | 3 sites | 4720 nm | 8 |
| dcs_cdcal_buf_1 | 9 sites | 9 | 10 sites | 29420 nm | 0 |

`make all` took 47 s, nearly all of it in dcs_cdcal_buf_1, within the plan's budget of 60 s for one
central cell on one core. z3 runs with its older arithmetic solver (smt.arith.solver 2). With the default
solver the same search took 233 s, 56 s to refute 9 sites and the rest to fit 10. The buffer's
shortening steps found no shorter wiring within their rlimit.

## 3. Bounds

The lower bound is the greatest of three counts. Each diffusion row needs one slot per finger and two
more per break between its Euler chains. Where no column may stack an n and a p gate contact, as in
dcs_cdcal_buf_1 with Wn + Wp = 0.84 um against 0.835 um, n and p fingers need columns of their own
unless they share a gate net. The gate contacts of two nets then stand 575 nm apart on the routing grid,
and six nets need 9 sites. A branch may run on li1 or, from an mcon at its terminal, on met1. The width between the bound and
the width found failed on the li1 spacing. A trial with the li1 spacing constraints removed, before the
met1 branches were added, fitted the buffer at 9 sites.
