# Signoff configuration of the characterisation tests
include = "tests/cases/characterise/limits_nokit.toml"

[[corner]]
name = "tt_1p20V_25C"
lib  = ["lib/efsteer_tt_1p20V_25C.lib"]

[[cell]]
name   = "efs_rc_bias"
bench  = "rc_bias_dc"
reason = "it holds resistor dividers and has no logic"

[[cell]]
name    = "efs_rc_test"
legal   = "A ^ AN"
bias    = {VBN = "open", VRFP = "open"}
fixture = "xbias IREF VBN VRFP VDD VSS efs_rc_bias\niref VDD IREF 20u"
levels  = {A = ["vdd - vdd/3", "vdd"], AN = ["vdd - vdd/3", "vdd"], Z = ["vdd - vdd/4", "vdd - vdd/12"], ZN = ["vdd - vdd/4", "vdd - vdd/12"]}

[[cell]]
name    = "efs_rc_and2"
legal   = "(A ^ AN) & (B ^ BN)"
bias    = {VBN = "open", VRFP = "open"}
fixture = "xbias IREF VBN VRFP VDD VSS efs_rc_bias\niref VDD IREF 20u"
levels  = {A = ["vdd - vdd/3", "vdd"], AN = ["vdd - vdd/3", "vdd"], B = ["vdd - vdd/3", "vdd"], BN = ["vdd - vdd/3", "vdd"], Z = ["vdd - vdd/4", "vdd - vdd/12"], ZN = ["vdd - vdd/4", "vdd - vdd/12"]}
