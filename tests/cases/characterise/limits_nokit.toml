# Corners of a kit that is not installed
kind = "cells"
kit  = "nokit"

[[corner]]
name    = "tt_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25
