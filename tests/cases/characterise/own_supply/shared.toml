# Signoff configuration with the fixture of efs_rc_coupled on the VDD source of the cell
include = "tests/cases/characterise/limits.toml"

[[corner]]
name = "tt_1p20V_25C"
lib  = ["lib/efsteer_tt_1p20V_25C.lib"]

[[cell]]
name   = "efs_rc_bias"
bench  = "rc_bias_dc"
reason = "it holds resistor dividers and has no logic"

[[cell]]
name    = "efs_rc_coupled"
legal   = "A ^ AN"
bias    = {VBN = "open", VRFP = "open"}
fixture = "xbias IREF VBN VRFP VDD VSS efs_rc_bias\niref VDD IREF 20u"
levels  = {A = ["vdd - vdd/3", "vdd"], AN = ["vdd - vdd/3", "vdd"], Z = ["vdd - vdd/4", "vdd - vdd/12"], ZN = ["vdd - vdd/4", "vdd - vdd/12"]}
