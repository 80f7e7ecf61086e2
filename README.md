# kritanh

kritanh is a Python library of SKY130 analog layout primitives and the transconductor built from them: a multi-tanh doublet in weak-inversion MOS, after Gilbert's "The Multi-tanh Principle: A Tutorial Overview" (Section IV). Two source-coupled nfet_01v8 pairs with 15:4 and 4:15 width ratios share their inputs and outputs, so their tanh curves are offset by plus and minus n UT ln A and the sum is flat near zero input. A plain 19:19 pair with the same unit finger and the same current is built beside it as the reference that every ratio of the specification is measured against.

The layouts are drawn by Magic's own sky130 device generators (`magic::gencell`) from Tcl that the library writes, with the routing painted around them. Schematics and testbenches are xschem, simulation is ngspice on the kit's combined models, and sign-off is the machine's `signoff` command.

## Commands

| command | what it does |
|---|---|
| `make` | sets up the Python environment, draws every layout, netlists every schematic and testbench, and characterises the extracted cells at every corner |
| `make test` | runs the unit tests, then `signoff run` on both configurations and the model check |

`make tail-sweep` runs the tail and unit sizing sweep on hand-written schematics and rewrites `doc/tail_sweep.md`. `make headroom` runs the PTAT source outside `signoff` with a resistor that carries its temperature coefficient and over the supply range, and rewrites `doc/headroom.md`.

`make ptat-loop` finds every equilibrium of the PTAT loop, alone and inside both extracted tops at every corner and in 40 mismatch samples, and rewrites `doc/ptat_loop.md` (about 20 minutes on 8 cores). `make startup-mismatch` runs the startup testbench on 40 mismatch samples at tt.

`make check-rings` runs the project's guard-ring check on the built `doublet` and `refpair` layouts, and `make test` runs it after the unit tests and before the sign-off runs.

`make test` fails when the unit tests, the guard-ring check, either sign-off run or the model check fails. A run that ends in `SIGNOFF OPEN` has failed only on the items listed in `signoff/pending`, and CI prints that list. Only a last line of `SIGNOFF PASS` is signed off.

## What you need

The project needs these tools on your PATH, as they are on the project's machines: `magic`, `netgen`, `xschem`, `ngspice`, `klayout` and `signoff`, the sign-off command that judges every layout and specification row. `PDK_ROOT` must hold `sky130A`. Python 3.11 or newer builds the environment in `.venv` from `pyproject.toml` (numpy, scipy, klayout and pytest).

If you develop here, copy the locked specification files once with `make lock`, and never edit the copies under `signoff/`.

## Cells

| cell | contents | ports |
|---|---|---|
| `doublet` | the doublet core (15:4 and 4:15 on a W/L = 40/0.5 um unit) inside a p+ guard ring, two 10 uA tails of one 6/8 um device each, and its own PTAT source | vdd vss inp inn outp outn itune |
| `refpair` | the 19:19 reference pair inside a p+ guard ring, one 20 uA tail from the same mirror design, and its own PTAT source | vdd vss inp inn outp outn itune |
| `ptat` | the PTAT source alone: a pnp_05v5 1:8 array, four res_xhigh_po segments, a low-threshold loop and its start-up | vdd vss iout |
| `gm_doublet`, `gm_pair` | the transconductor blocks of the two tops, drawn alone | vss inp inn outp outn iref |
| `pair_15x4`, `pair_19x19` | test cells of the ratioed common-centroid pair | inp inn outp outn s vss |
| `mirror_n` | test cell of the cascoded nfet mirror, ratios 1 and 2 | iin out1 out2 vss |
| `mirror_p` | test cell of the cascoded pfet_01v8 mirror, ratios 1 and 2 | iin out1 out2 vdd vss |
| `pnp_1x8` | test cell of the pnp_05v5 1:8 common-centroid array (3 x 3, the single unit in the centre) | e1 e8 vss |
| `res_array` | test cell of the res_xhigh_po array, four segments in series inside a ring of dummies | ra rb vss |
| `guard_p` | test cell of the p+ guard ring around one nfet | d g s vss |

The PTAT source in each top sets the tail reference, 10 uA per tail at tt and 27 C. Current into `itune` adds to it. `doc/ptat.md` describes the source and its figures.

You can draw any cell alone with `python -m kritanh.layout CELL --out build/layout`. The `.mag`, GDS and, for `doublet`, the LEF land in that folder only when Magic has drawn the whole cell. A bad parameter stops the build with a message that names it.

## Layout

Each unit finger is one nf=1 device from the kit's generator. Rows of fingers are routed on metal2 tracks below the row (sources and drains) and above it (gates), and the tracks are joined by metal3 spines to the right of the cell, where the ports are labelled. A p+ guard ring of tap, licon, li1, mcon and metal1 closes around each group of rows. A group of pfets sits in one nwell inside an n+ ring on its supply.

Units are ordered so that the centroid of every device falls on the middle slot of its row. The doublet's pair B is the mirror image of pair A. Where the slot positions on one side of the doublet's row add up to an odd number, no order puts every centroid on the middle slot, so one pair of slots near the row ends is left to dummies (15:8 takes two). Substrate tap columns stand in the middle slot of an even row and every ten slots, so no diffusion is farther than about 10 um from a tap.

Each tail is one long 6/8 um device that mirrors a diode of the same size on the `itune` node, with a dummy at each end. The tails have no cascode, because a cascode's own saturation voltage does not fit under the pair sources at twice the hot tail current. `doc/characterisation.md` gives the reasoning and the figures. The cascoded mirrors (`mirror_n`, `mirror_p`) stay primitives of the library with their own test cells.

Each top is three groups stacked from the bottom. The first holds the pnp array, the resistor array and its dummies, the tail mirror and the PTAT loop pair on three rows of the pnp's height, the second holds the pair in its own p+ guard ring, and the third holds the PTAT's pfet mirror in its well. The pnps of the array sit on the kit's array pitch, so that their collector rings abut, and each base ring is contacted and wired to `vss`, because LVS treats a terminal fed only through its well as open.

## Testbenches

`signoff run signoff/doublet.toml` runs five testbenches on the extracted cells at the four corners of the specification and at `ss_hot_low` (ss, 1.62 V, 125 C, low passives), a corner of the project's own where the tails have the least headroom.

| testbench | measures |
|---|---|
| `benches/dc.sch` | Gm ratio, offset and 1-dB Gm range from a dc sweep, and the slope factor of a unit finger. A transient after a 10 us supply ramp gives the state both tops start into, and the run fails when either cell's tail sum departs by more than 1% from it or along the sweep |
| `benches/sig.sch` | HD3 at 10 mV and the 1-dB compression amplitudes from a coherent transient signature at 100 kHz, and HD2 under mismatch |
| `benches/noise.sch` | input noise of both cells at 1 MHz, with every device's share in the log |
| `benches/bias.sch` | Gm per tail current of the doublet over 0.5 to 2 times the nominal tail, each point set by bisecting `itune` |
| `benches/startup.sch` | start-up of both tops after a 10 us supply ramp, timed to the last moment a tail is under 90% of its final mean |

ngspice drops the temperature coefficient of res_xhigh_po, so the dc, sig, noise and bias testbenches add the difference that the card's tc1 and tc2 make to `itune` (`benches/tc_makeup.sch`). The startup testbench runs the sources alone.

`signoff run signoff/primitives.toml` runs three more: `benches/tb_mirror_n.sch` and `benches/tb_mirror_p.sch` for the ratio error of the two cascoded mirrors, and `benches/tb_pnp.sch` for the delta-VBE of the pnp array against two kit devices at 8:1.

After the sign-off runs, `make test` runs `python -m kritanh.analysis.model_check`, which compares the sum-of-tanh model (`kritanh/analysis/model.py`) with the extracted cells at tt and fails outside its tolerances. `doc/characterisation.md` holds the figures of the last whole run.

## Planted faults

`signoff run signoff/doublet.toml` plants four faults, each a patch in `tests/faults/` that it applies to a copy of the project, and requires the named item to fail on that copy while it passes on the project.

| fault | what the patch does | caught by |
|---|---|---|
| `ratio_15_8` | the narrow devices of both pairs take 8 units in place of 4, in the schematic and in the layout | row `gm_ratio` |
| `ratio_mirrored` | pair B takes pair A's orientation, in the schematic and in the layout | row `offset_systematic` |
| `open_finger` | one finger of pair A's wide device has its drain on a net of its own, in the layout only | LVS |
| `no_guard_ring` | the pair's guard ring is not drawn, in the layout only | `make check-rings` |

A missing guard ring changes nothing that extraction sees, because the substrate is one net, so the project checks the rings itself. `python -m kritanh.checks.rings LAYOUT.gds[:CELL] ...` reads each GDS with KLayout's Python module and takes the pair's devices to be every poly-over-diffusion gate of the unit's size (40 by 0.5 um, or `--gate W L`). It passes a cell only when tap, licon, li1, mcon and metal1 each form a closed loop around all of them. The contact cuts may lie up to 0.45 um apart, edge to edge, which passes the joints where Magic's contact arrays meet at the ring's corners and fails one missing cut in a side. A failing cell prints the first layer that fails and where, for example `doublet: FAIL: the metal1 ring has a gap at (32.050, 61.642) um`. The check exits 1 when a ring fails and 2 when a layout can't be read or a cell is not in it.

The mirrored ratio can't be caught by row 3. Its transfer is twice one ratioed pair's, whose odd part equals the correct doublet's, so HD3 and the fundamental do not move while HD2 and the offset do. `tests/test_fault_row3.py` still plants the fault and expects row 3 to fail at tt, ss_hot and ff_cold. It is marked as an expected failure, and the miss is listed in `signoff/pending` as `misses:ratio_mirrored_row3` with the HD3 it measured.

## Repository

| folder | holds |
|---|---|
| `kritanh/layout` | the Tcl writer, primitives and cells |
| `kritanh/analysis` | testbench post-processing, the sum-of-tanh model and its check, the tail sweep |
| `kritanh/checks` | the guard-ring check |
| `xschem` | cell schematics and symbols, and the project's `xschemrc` |
| `benches` | xschem testbenches |
| `signoff` | sign-off configurations, the locked specification copies and the pending list |
| `views` | hand-over views (`doublet.lef`, rebuilt from the layout by `make views`) |
| `doc` | the characterisation report, the PTAT source, the headroom run, the PTAT loop study, the tail sweep and the design review table |
| `tests` | pytest cases, with their inputs in `tests/cases` and the planted faults in `tests/faults` |
