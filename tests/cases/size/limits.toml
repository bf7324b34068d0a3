# Corners and rows of the size tests
kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25

[[corner]]
name    = "ss_1p08V_125C"
process = "ss"
vdd     = 1.08
temp    = 125
res     = "wcs"
cap     = "wcs"

[[spec]]
name   = "rc_ratio"
figure = "sz_dc.ratio"
min    = 0.45
max    = 0.55
about  = "divider ratio"
cell   = "efs_sz_rc"

[[spec]]
name    = "rc_ratio_mismatch"
figure  = "sz_dc.ratio"
min     = 0.4
max     = 0.6
about   = "divider ratio in every mismatch sample"
cell    = "efs_sz_rc"
samples = 3

[[spec]]
name   = "rc_load"
figure = "sz_dc.ratio"
min    = 0.2
about  = "divider ratio under load"
cell   = "efs_sz_rc"
at     = {iload = ["0", "10u"]}

[[spec]]
name   = "rc_layout"
figure = "sz_layout.r_kohm"
max    = 10
about  = "a row whose bench has no [[bench]] entry"
cell   = "efs_sz_rc"
