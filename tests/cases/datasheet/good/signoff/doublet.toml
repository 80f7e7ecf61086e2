# Sign-off of the doublet and its reference pair

include = "signoff/doublet.limits.toml"

# The tails run out of headroom first at ss and 125 C, where low resistors raise the
# PTAT current most, so that crossing is held like the corners of the specification
[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.62
temp = 125
res = "low"
cap = "low"

[library]
cells = ["doublet", "refpair", "ptat"]
layout = "build/layout/{cell}.gds"
schematic = "build/xschem/{cell}.spice"
# Magic's resistance extraction leaves the collector of some pnps of the PTAT
# array on a node of its own, which changes the circuit, so every cell keeps
# capacitance only
parasitics = "c"

# KLU halves the time of the extracted dc sweeps and gives the same figures
[spice]
options = "klu"
# The doublet's Verilog-A view, which the va testbench runs beside the extracted cell
osdi = ["build/va/doublet.osdi"]

[[bench]]
name = "dc"
deck = "build/benches/dc.spice"
post = ".venv/bin/python -m kritanh.analysis.dc"
as_printed = ["vos_mv"]

[[bench]]
name = "sig"
deck = "build/benches/sig.spice"
post = ".venv/bin/python -m kritanh.analysis.sig"

[[bench]]
name = "noise"
deck = "build/benches/noise.spice"
post = ".venv/bin/python -m kritanh.analysis.noise"

[[bench]]
name = "bias"
deck = "build/benches/bias.spice"
post = ".venv/bin/python -m kritanh.analysis.bias"

[[bench]]
name = "startup"
deck = "build/benches/startup.spice"
post = ".venv/bin/python -m kritanh.analysis.startup"
as_printed = ["startup_us"]

# No row reads this bench yet, so only signoff sim runs it
[[bench]]
name = "ranges"
deck = "build/benches/ranges.spice"
post = ".venv/bin/python -m kritanh.analysis.ranges"

# Gm over temperature without the resistor's coefficient, which make drift adds
[[bench]]
name = "drift"
deck = "build/benches/drift.spice"
post = ".venv/bin/python -m kritanh.analysis.drift"

# No row reads this bench, so signoff run leaves it out, and make va-check runs it to compare the model with the cell
[[bench]]
name = "va"
deck = "build/benches/va.spice"
post = ".venv/bin/python -m kritanh.analysis.va"

[[cell]]
name = "doublet"
lef = "build/layout/doublet.lef"

[[rebuilt]]
committed = "views/doublet.lef"
built = "build/layout/doublet.lef"

# Planted faults, each a patch on a copy of the project
[[fault]]
patch = "tests/faults/ratio_15_8.patch"
build = "make build"
fails = "spec:gm_ratio"

[[fault]]
patch = "tests/faults/ratio_mirrored.patch"
build = "make build"
fails = "spec:offset_systematic"

[[fault]]
patch = "tests/faults/open_finger.patch"
build = "make build"
fails = "lvs"

# The layout builder refuses a net that reaches one kind of terminal, before Magic draws anything
[[fault]]
name = "floating_drain"
patch = "tests/faults/floating_drain.patch"
command = "make layouts"
says = "so it floats"

# Extraction sees one substrate net with or without the ring, so the project's own check catches this one
[[fault]]
name = "no_guard_ring"
patch = "tests/faults/no_guard_ring.patch"
build = "make layouts"
command = "make check-rings"
says = "no tap ring around"
