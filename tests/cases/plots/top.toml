include = "tests/cases/plots/base.toml"

[[corner]]
name = "fs_1v98_p85"
process = "fs"
vdd = 1.98
temp = 85
