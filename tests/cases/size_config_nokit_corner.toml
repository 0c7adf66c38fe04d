# A row at a corner that the configuration does not define
kind = "cells"
kit  = "nokit"
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 25
[library]
cells = ["dcs_inv_1"]
[[spec]]
name    = "held_low_400mhz_nokit"
figure  = "cdcal_hold.held_low_max_v_400mhz"
max     = 0.35
corners = ["nokit"]
