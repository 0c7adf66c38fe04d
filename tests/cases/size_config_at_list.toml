# Rows whose at holds a list, one stretch and one that gates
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
[[bench]]
name = "cdcal_load"
deck = "benches/cdcal_load.sp"
[[spec]]
name    = "resolve_400mhz_tt"
figure  = "cdcal_hold.resolve_ok_400mhz"
min     = 1
stretch = true
corners = ["tt"]
[[spec]]
name    = "held_low_cload_stretch"
figure  = "cdcal_hold.held_low_max_v_400mhz"
stretch = true
at      = {cload = ["1p", "4p"]}
corners = ["tt"]
[[spec]]
name    = "held_low_cload_nokit"
figure  = "cdcal_load.held_low_max_v_load_400mhz"
max     = 0.35
at      = {cload = ["1p", "4p"], freq = 1e9}
corners = ["tt"]
