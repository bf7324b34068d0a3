# efs_apart_one_net: an apart group that names one net only
cell   = "efs_apart_one_net"
about  = "pair of loads with a one-net apart group"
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

[[apart]]
nets = ["A"]
