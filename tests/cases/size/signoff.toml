# Signoff configuration of the size tests
include = "tests/cases/size/limits.toml"

[library]
cells = ["efs_sz_rc"]

[[bench]]
name = "sz_dc"
deck = "tests/cases/size/benches/sz_dc.sp"
cell = "efs_sz_rc"

[[bench]]
name = "sz_bad"
deck = "tests/cases/size/benches/sz_bad.sp"
cell = "efs_sz_rc"

[[bench]]
name = "sz_garbled"
deck = "tests/cases/size/benches/sz_garbled.sp"
cell = "efs_sz_rc"

[[bench]]
name = "sz_const"
deck = "tests/cases/size/benches/sz_const.sp"
cell = "efs_sz_rc"
