# A row whose at names a key without a value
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
name    = "held_low_garbled_nokit"
figure  = "cdcal_hold.held_low_max_v_400mhz"
max     = 0.35
at      = {freq = }
corners = ["tt"]
