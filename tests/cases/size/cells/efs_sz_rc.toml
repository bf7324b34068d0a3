# efs_sz_rc: stand-in cell of the size tests
cell   = "efs_sz_rc"
about  = "rhigh divider and an idle NMOS"
ports  = ["A", "Z", "VDD", "VSS"]
drive  = 0

# Pins
[[pin]]
name      = "A"
direction = "input"

[[pin]]
name      = "Z"
direction = "output"

[[pin]]
name      = "VDD"
direction = "inout"
use       = "power"

[[pin]]
name      = "VSS"
direction = "inout"
use       = "ground"

# Devices and their rows
[[device]]
name  = "XR1"
row   = "res"

[[device]]
name  = "XR2"
row   = "res"

[[device]]
name  = "XN1"
row   = "tail"
units = 2
