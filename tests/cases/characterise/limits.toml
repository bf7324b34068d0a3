# Corners of the characterisation tests
kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25
