# efs_mirror_key: a description with a key that the placer does not read
cell   = "efs_mirror_key"
about  = "pair of loads with a mirror group"
ports  = ["A", "VDD"]

[[pin]]
name      = "A"
direction = "input"

[[pin]]
name      = "VDD"
direction = "inout"
use       = "power"

[[device]]
name = "XP1"
row  = "load"

[[device]]
name = "XP2"
row  = "load"

[[pair]]
devices = ["XP1", "XP2"]

[[mirror]]
devices = ["XP1", "XP2"]
