# Corner crossings of the primitives' test cells

# make crossings runs the mirror and pnp testbenches here with signoff sim, one crossing at a time,
# and never signoff run
include = "signoff/primitives.toml"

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
name = "ss_hot_low"
process = "ss"
vdd = 1.62
temp = 125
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
