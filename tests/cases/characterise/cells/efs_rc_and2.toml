# efs_rc_and2: ideal AND2 stage whose figures have closed forms
cell   = "efs_rc_and2"
about  = "Z = A & B as a step into 10k and 5f; CXA couples A to VDD"
ports  = ["A", "AN", "B", "BN", "Z", "ZN", "VBN", "VRFP", "VDD", "VSS"]
legal  = "(A ^ AN) & (B ^ BN)"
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
name       = "B"
direction  = "input"
complement = "BN"

[[pin]]
name       = "BN"
direction  = "input"
complement = "B"

[[pin]]
name       = "Z"
direction  = "output"
function   = "A & B"
complement = "ZN"

[[pin]]
name       = "ZN"
direction  = "output"
function   = "!(A & B)"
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
