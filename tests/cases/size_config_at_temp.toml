# A gating row whose at sets the temperature
kind = "cells"
kit  = "nokit"
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 25
[library]
cells = ["dcs_inv_1"]
[[bench]]
name = "cdcal_hold"
deck = "benches/cdcal_hold.sp"
[[spec]]
name    = "held_low_hot_nokit"
figure  = "cdcal_hold.held_low_max_v_400mhz"
max     = 0.35
at      = {temp = 125}
corners = ["tt"]
