# efs_rc_bias: resistor dividers in place of a bias cell
cell   = "efs_rc_bias"
about  = "VBN and VRFP from dividers; IREF into 10k and 30f"
ports  = ["IREF", "VBN", "VRFP", "VDD", "VSS"]

[[pin]]
name      = "IREF"
direction = "input"
use       = "bias"

[[pin]]
name      = "VBN"
direction = "output"
use       = "bias"

[[pin]]
name      = "VRFP"
direction = "output"
use       = "bias"

[[pin]]
name      = "VDD"
direction = "inout"
use       = "power"

[[pin]]
name      = "VSS"
direction = "inout"
use       = "ground"
