# Signoff configuration with the fixture of efs_rc_coupled on a supply of its own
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
fixture = "xbias IREF VBN VRFP VDDB VSS efs_rc_bias\nvddb VDDB 0 {vdd}\niref VDDB IREF 20u"
levels  = {A = ["vdd - vdd/3", "vdd"], AN = ["vdd - vdd/3", "vdd"], Z = ["vdd - vdd/4", "vdd - vdd/12"], ZN = ["vdd - vdd/4", "vdd - vdd/12"]}
