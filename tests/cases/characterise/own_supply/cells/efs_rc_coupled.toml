# efs_rc_coupled: RC buffer whose Z couples into the VRFP of its fixture
cell   = "efs_rc_coupled"
about  = "Z follows A through 10k, ZN follows AN through 20k; CK 3f from Z to VRFP; RB 100k loads VBN"
ports  = ["A", "AN", "Z", "ZN", "VBN", "VRFP", "VDD", "VSS"]
legal  = "A ^ AN"
drive  = 1

[[pin]]
name       = "A"
direction  = "input"
complement = "AN"

[[pin]]
name       = "AN"
direction  = "input"
complement = "A"

[[pin]]
name       = "Z"
direction  = "output"
function   = "A"
complement = "ZN"

[[pin]]
name       = "ZN"
direction  = "output"
function   = "!A"
complement = "Z"

[[pin]]
name      = "VBN"
direction = "input"
use       = "bias"

[[pin]]
name      = "VRFP"
direction = "input"
use       = "bias"

[[pin]]
name      = "VDD"
direction = "inout"
use       = "power"

[[pin]]
name      = "VSS"
direction = "inout"
use       = "ground"
