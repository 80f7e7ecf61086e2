# Corner crossings of the doublet, the reference pair and their PTAT sources

# make crossings runs the dc and startup testbenches here with signoff sim, one crossing at a time,
# and never signoff run. ss_hot_low, the fifth crossing, is a corner of signoff/doublet.toml already.
include = "signoff/doublet.toml"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.62
temp = 125

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_cold_high"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "tt_low"
process = "tt"
vdd = 1.80
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "tt_high"
process = "tt"
vdd = 1.80
temp = 27
res = "high"
cap = "high"
