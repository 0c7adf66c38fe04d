# A configuration with a line that is no TOML the sizer reads
kind = "cells"
kit  = "sky130"
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 25
this line has no equals sign
