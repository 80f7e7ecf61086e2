# kritanh

kritanh is a Python library of SKY130 analog layout primitives and the transconductor built from them: a multi-tanh doublet in weak-inversion MOS, after Gilbert's "The Multi-tanh Principle: A Tutorial Overview" (Section IV). Two source-coupled nfet_01v8 pairs with 15:4 and 4:15 width ratios share their inputs and outputs, so their tanh curves are offset by plus and minus n UT ln A and the sum is flat near zero input. A plain 19:19 pair with the same unit finger and the same current is built beside it as the reference that every ratio of the specification is measured against.

The layouts are drawn by Magic's own sky130 device generators (`magic::gencell`) from Tcl that the library writes, with the routing painted around them. Schematics and testbenches are xschem, simulation is ngspice on the kit's combined models, and sign-off is the machine's `signoff` command.

## Commands

| command | what it does |
|---|---|
| `make` | sets up the Python environment, draws every layout, netlists every schematic and testbench, and characterises the extracted cells at every corner |
| `make test` | runs the unit tests, then `signoff run` on both configurations and the model check |

`make tail-sweep` runs the tail and unit sizing sweep on hand-written schematics and rewrites `doc/tail_sweep.md`.

`make test` fails when either sign-off run or the model check fails. A run that ends in `SIGNOFF OPEN` has failed only on the items listed in `signoff/pending`, and CI prints that list. Only a last line of `SIGNOFF PASS` is signed off.

## What you need

The project needs these tools on your PATH, as they are on the project's machines: `magic`, `netgen`, `xschem`, `ngspice`, `klayout` and `signoff`, the sign-off command that judges every layout and specification row. `PDK_ROOT` must hold `sky130A`. Python 3.11 or newer builds the environment in `.venv` from `pyproject.toml` (numpy, scipy and pytest).

If you develop here, copy the locked specification files once with `make lock`, and never edit the copies under `signoff/`.

## Cells

| cell | contents | ports |
|---|---|---|
| `doublet` | the doublet core (15:4 and 4:15 on a W/L = 40/0.5 um unit) inside a p+ guard ring, and two 10 uA tails of one 6/8 um device each | vdd vss inp inn outp outn itune |
| `refpair` | the 19:19 reference pair inside a p+ guard ring, and one 20 uA tail from the same mirror design | vdd vss inp inn outp outn itune |
| `gm_doublet`, `gm_pair` | the blocks inside the two tops | vss inp inn outp outn iref |
| `pair_15x4`, `pair_19x19` | test cells of the ratioed common-centroid pair | inp inn outp outn s vss |
| `mirror_n` | test cell of the cascoded nfet mirror, ratios 1 and 2 | iin out1 out2 vss |
| `guard_p` | test cell of the p+ guard ring around one nfet | d g s vss |

The tail reference enters through `itune` until the PTAT source is built. Each testbench feeds `itune` from a stand-in for the PTAT source (`benches/ptat_model.sch`) that gives 10 uA at tt and 27 C and carries the res_xhigh_po card's temperature coefficient, and `vdd` has no load yet.

You can draw any cell alone with `python -m kritanh.layout CELL --out build/layout`. The `.mag`, GDS and, for `doublet`, the LEF land in that folder only when Magic has drawn the whole cell. A bad parameter stops the build with a message that names it.

## Layout

Each unit finger is one nf=1 device from the kit's generator. Rows of fingers are routed on metal2 tracks below the row (sources and drains) and above it (gates), and the tracks are joined by metal3 spines to the right of the cell, where the ports are labelled. A p+ guard ring of tap, licon, li1, mcon and metal1 closes around each group of rows.

Units are ordered so that the centroid of every device falls on the middle slot of its row. The doublet's pair B is the mirror image of pair A. Substrate tap columns stand in the middle slot of an even row and every ten slots, so no diffusion is farther than about 10 um from a tap.

Each tail is one long 6/8 um device that mirrors a diode of the same size on the `itune` node, in one row with a dummy at each end. The tails have no cascode, because a cascode's own saturation voltage does not fit under the pair sources at twice the hot tail current. `doc/characterisation.md` gives the reasoning and the figures. The cascoded mirror (`mirror_n`) stays a primitive of the library with its own test cell.

## Testbenches

`signoff run signoff/doublet.toml` runs four testbenches on the extracted cells at the four corners of the specification and at `ss_hot_low` (ss, 1.62 V, 125 C, low passives), a corner of the project's own where the tails have the least headroom.

| testbench | measures |
|---|---|
| `benches/dc.sch` | Gm ratio, offset and 1-dB Gm range from a dc sweep, and the slope factor of a unit finger |
| `benches/sig.sch` | HD3 at 10 mV and the 1-dB compression amplitudes from a coherent transient signature at 100 kHz, and HD2 under mismatch |
| `benches/noise.sch` | input noise of both cells at 1 MHz, with every device's share in the log |
| `benches/bias.sch` | Gm per tail current of the doublet over 0.5 to 2 times the nominal tail, each point set by bisecting `itune` |

After the sign-off runs, `make test` runs `python -m kritanh.analysis.model_check`, which compares the sum-of-tanh model (`kritanh/analysis/model.py`) with the extracted cells at tt and fails outside its tolerances. `doc/characterisation.md` holds the figures of the last whole run.

## Repository

| folder | holds |
|---|---|
| `kritanh/layout` | the Tcl writer, primitives and cells |
| `kritanh/analysis` | testbench post-processing, the sum-of-tanh model and its check, the tail sweep |
| `xschem` | cell schematics and symbols, and the project's `xschemrc` |
| `benches` | xschem testbenches |
| `signoff` | sign-off configurations, the locked specification copies and the pending list |
| `views` | hand-over views (`doublet.lef`, rebuilt from the layout by `make views`) |
| `doc` | the characterisation report, the tail sweep and the design review table |
| `tests` | pytest cases, with their inputs in `tests/cases` |
