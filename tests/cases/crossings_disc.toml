# Crossings of the drawn core, for `make crossings` (not CI).
include = "signoff/gempix_disc.toml"
name = "gempix_disc_crossings"

[[corner]]
name = "ff_hot_lv"
process = "ff"
vdd = 1.7
temp = 70
res = "low"
cap = "low"
params = {vddd = 1.7}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.9
temp = -20
res = "low"
cap = "low"
params = {vddd = 1.9}

[[corner]]
name = "sf_lv"
process = "sf"
vdd = 1.7
temp = 27
params = {vddd = 1.7}

[[corner]]
name = "fs_lv"
process = "fs"
vdd = 1.7
temp = 27
params = {vddd = 1.7}

[[corner]]
name = "ss_cold_rclow"
process = "ss"
vdd = 1.7
temp = -20
res = "low"
cap = "low"
params = {vddd = 1.7}

[[corner]]
name = "ff_hot_rchigh"
process = "ff"
vdd = 1.9
temp = 70
res = "high"
cap = "high"
params = {vddd = 1.9}
