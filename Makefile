# kritanh build and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

CELLS := pair_15x4 pair_19x19 mirror_n mirror_p guard_p res_array res_composite pnp_1x8 gm_doublet gm_pair ptat doublet refpair
BENCHES := dc sig noise bias startup ranges tb_mirror_n tb_mirror_p tb_pnp drift va

LAYOUTS := $(CELLS:%=build/layout/%.gds)
SCHEMATICS := $(CELLS:%=build/xschem/%.spice)
DECKS := $(BENCHES:%=build/benches/%.spice)
LAYOUT_SOURCES := $(wildcard kritanh/layout/*.py)
# A top netlist carries its blocks, so every schematic and symbol is a source of each
CELL_SOURCES := $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all build layouts netlists decks characterise doublet-run primitive-benches test unit check-rings signoff lock clean views tail-sweep headroom ptat-loop ptat-split startup-mismatch ranges drift study crossings

# The main job ends by writing the study and the datasheet from the runs that characterise makes
all: build characterise
	$(MAKE) study
	$(MAKE) datasheet

build: layouts netlists decks build/va/doublet.osdi

# Python environment
$(VENV)/stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# Layouts drawn by Magic
layouts: $(LAYOUTS)

$(LAYOUTS) &: $(LAYOUT_SOURCES) $(VENV)/stamp
	$(PY) -m kritanh.layout --out build/layout $(CELLS)

# Schematic netlists for LVS
netlists: $(SCHEMATICS)

build/xschem/%.spice: xschem/%.sch $(CELL_SOURCES) | xschem-home
	@mkdir -p build/xschem
	$(XSCHEM) --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# Testbench decks
decks: $(DECKS)

build/benches/%.spice: benches/%.sch $(CELL_SOURCES) $(wildcard benches/*.sym benches/ptat_model.sch benches/tc_makeup.sch) | xschem-home
	@mkdir -p build/benches
	$(XSCHEM) --tcl 'set undo_type memory' -o build/benches -N $*.spice $<
	@grep -q '^\.control' $@ || { echo "deck $* has no control block"; rm -f $@; exit 1; }

.PHONY: xschem-home
xschem-home:
	@mkdir -p $(HOME)/.xschem

# Characterisation: the whole sign-off run of the doublet with the model check, the primitives' testbenches,
# the long testbench forms, the Verilog-A comparison and, last because it rewrites doc/drift.md, the drift run
characterise: doublet-run primitive-benches long va-check drift

DOUBLET_RUN = signoff run signoff/doublet.toml; d=$$?; \
	printf 'command = signoff run signoff/doublet.toml\ncommit = %s\n' "$$(git describe --always --dirty --abbrev=7 2>/dev/null || echo unknown)" > build/signoff/doublet/run.txt

doublet-run: build
	$(DOUBLET_RUN); test $$d -eq 0
	$(PY) -m kritanh.analysis.model_check build/signoff/doublet/spec

primitive-benches: build
	for bench in mirror_n mirror_p pnp; do signoff sim signoff/primitives.toml $$bench || exit 1; done

# Tests and sign-off
test: unit check-rings signoff va-check

unit: $(VENV)/stamp
	$(PY) -m pytest -q

# Closed guard rings around the pairs, which extraction cannot see
check-rings: $(LAYOUTS)
	$(PY) -m kritanh.checks.rings build/layout/doublet.gds build/layout/refpair.gds

signoff: build
	signoff run signoff/primitives.toml; p=$$?; \
	$(DOUBLET_RUN); \
	$(PY) -m kritanh.analysis.model_check build/signoff/doublet/spec; m=$$?; \
	test $$p -eq 0 -a $$d -eq 0 -a $$m -eq 0

# Locked files for developers; CI never runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# Hand-over views, rebuilt from the layout
views: build/layout/doublet.gds
	cp build/layout/doublet.lef views/doublet.lef

# Tail and unit sizing sweep on hand-written schematics, written to doc/tail_sweep.md
tail-sweep: $(VENV)/stamp
	$(PY) -m kritanh.study.tail_sweep --out doc/tail_sweep.md

# Tail headroom at twice nominal with the resistor's temperature coefficient, written to doc/headroom.md
headroom: build/xschem/doublet.spice $(VENV)/stamp
	$(PY) -m kritanh.study.headroom --commit $$(git rev-parse --short HEAD)

# Equilibria of the PTAT loop at every corner and in the dc testbench's mismatch samples, written to doc/ptat_loop.md
ptat-loop: build $(VENV)/stamp
	signoff sim signoff/doublet.toml dc --samples 40 --out build/study/dc_loop
	$(PY) -m kritanh.study.ptat_loop --runs build/study/dc_loop --out build/study/ptat_loop --report doc/ptat_loop.md

# Split run of the PTAT source on the schematic and on the extracted cell of the last sign-off run, written to doc/ptat_split.md
PTAT_EXTRACTED := build/signoff/doublet/netlists/ptat.spice

ptat-split: build/xschem/ptat.spice $(VENV)/stamp
	@test -s $(PTAT_EXTRACTED) || { echo "$(PTAT_EXTRACTED) is missing or empty, so run 'signoff run signoff/doublet.toml' first"; exit 1; }
	$(PY) -m kritanh.study.ptat_split --netlist schematic=build/xschem/ptat.spice --netlist extracted=$(PTAT_EXTRACTED) \
	  --out build/study/ptat_split --report doc/ptat_split.md --commit "$$(git describe --always --dirty --abbrev=7)"

# Start-up of both tops in 40 mismatch samples at tt
startup-mismatch: build
	signoff sim signoff/doublet.toml startup --corner tt --samples 40 --out build/study/startup_mismatch

# Input common-mode range, output compliance and supply current of the extracted doublet at every corner
ranges: build
	signoff sim signoff/doublet.toml ranges --out build/study/ranges

# Verilog-A view of the doublet, written to views/doublet.va from the last whole sign-off run
.PHONY: veriloga va-check
veriloga: $(VENV)/stamp
	$(PY) -m kritanh.analysis.veriloga --run build/signoff/doublet --out views/doublet.va --commit "$$(git describe --always --dirty --abbrev=7)"

# The view compiled for ngspice, which signoff/doublet.toml loads into every simulation
build/va/doublet.osdi: views/doublet.va
	@command -v openvaf >/dev/null || { echo "openvaf is not on PATH, so $< cannot be compiled"; exit 1; }
	@mkdir -p build/va
	openvaf $< -o $@.tmp
	mv $@.tmp $@

# The view against the extracted doublet at tt, written to build/study/va/compare.csv
va-check: build build/va/doublet.osdi $(VENV)/stamp
	signoff sim signoff/doublet.toml va --corner tt -j 2 --out build/study/va
	$(PY) -m kritanh.analysis.va_check --run build/study/va --commit "$$(git describe --always --dirty --abbrev=7)"

# Long forms of the dc, sig and noise testbenches at every corner, read by the datasheet
.PHONY: long datasheet
LONG_RUN := signoff sim signoff/doublet.toml dc sig noise --at long=1 --samples 0 -j 4 --out build/study/long

long: build
	$(LONG_RUN)
	printf 'command = %s\ncommit = %s\n' '$(LONG_RUN)' "$$(git describe --always --dirty --abbrev=7)" > build/study/long/run.txt

# Datasheet from the sign-off run, the long testbenches and the drift and Verilog-A studies
datasheet: $(VENV)/stamp
	$(PY) -m kritanh.analysis.datasheet

# Gm drift of the extracted doublet at three supplies with the resistor's temperature coefficient, written to doc/drift.md
drift: build $(VENV)/stamp
	signoff sim signoff/doublet.toml drift --corner tt --at vdd=1.62,1.8,1.98 -j 3 --out build/study/drift_tc/signoff
	$(PY) -m kritanh.study.drift_tc --signoff build/study/drift_tc/signoff --out build/study/drift_tc --report doc/drift.md --commit $$(git describe --always --dirty --abbrev=7)

# The tutorial's figures recomputed beside the last whole sign-off run and the long testbenches, written to doc/study.md
study: $(VENV)/stamp
	$(PY) -m kritanh.study.paper --run build/signoff/doublet --long build/study/long --out doc/study.md

# Shortest testbench of each block at the corner crossings, one crossing at a time, written to doc/crossings.md.
# A run that misses a row still writes its table, so the report judges the runs and not the exit codes.
CROSSINGS := ff_hot ss_cold_low ss_hot_low ff_cold_high tt_low tt_high
CROSSING_RUNS := build/study/crossings

crossings: build $(VENV)/stamp
	rm -rf $(CROSSING_RUNS)
	mkdir -p $(CROSSING_RUNS)
	for crossing in $(CROSSINGS); do \
	  echo "crossings: $$crossing"; \
	  signoff sim signoff/crossings.toml dc startup --corner $$crossing --samples 0 -j 2 \
	    --out $(CROSSING_RUNS)/doublet_$$crossing > $(CROSSING_RUNS)/doublet_$$crossing.txt 2>&1 & \
	  signoff sim signoff/crossings_primitives.toml mirror_n mirror_p pnp --corner $$crossing -j 2 \
	    --out $(CROSSING_RUNS)/primitives_$$crossing > $(CROSSING_RUNS)/primitives_$$crossing.txt 2>&1 & \
	  wait; \
	done
	printf 'command = make crossings\ncommit = %s\n' "$$(git describe --always --dirty --abbrev=7)" > $(CROSSING_RUNS)/run.txt
	$(PY) -m kritanh.study.crossings --runs $(CROSSING_RUNS) --out doc/crossings.md
