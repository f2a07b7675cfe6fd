# hopquad with two corners outside the specification's table, for benches run at a corner of another name
include = "signoff/hopquad.toml"

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.14
temp = 125

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.26
temp = -40
