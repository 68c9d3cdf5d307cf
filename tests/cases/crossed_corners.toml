# Crossings of the specification's ranges that the locked corners leave out, for `make crossings`.
# The block benches come from the project's own configuration; only these corners are run.
include = "signoff/lo_align_checks.toml"

[[corner]]
name = "ss_cold_bcs"
process = "ss"
vdd = 1.08
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vdd_dig = 1.08 }

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vdd_dig = 1.08 }

[[corner]]
name = "ss_hot_high_bcs"
process = "ss"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vdd_dig = 1.32 }

[[corner]]
name = "ff_hot_wcs"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vdd_dig = 1.32 }

[[bench]]
name = "lock"
deck = "benches/lock.spice"
post = "python3 -m lo_align.post lock"
minutes = 40
