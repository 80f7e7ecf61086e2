# kritanh

kritanh is a Python library of SKY130 analog layout primitives and the transconductor built from them: a multi-tanh doublet in weak-inversion MOS, after Gilbert's "The Multi-tanh Principle: A Tutorial Overview" (Section IV). Two source-coupled nfet_01v8 pairs with 15:4 and 4:15 width ratios share their inputs and outputs, so their tanh curves are offset by plus and minus n UT ln A and the sum is flat near zero input. A plain 19:19 pair with the same unit finger and the same current is built beside it as the reference that every ratio of the specification is measured against.

The layouts are drawn by Magic's own sky130 device generators (`magic::gencell`) from Tcl that the library writes, with the routing painted around them. Schematics and testbenches are xschem, simulation is ngspice on the kit's combined models, and sign-off is the machine's `signoff` command. You can use the library to draw your own ratioed pairs, doublets, mirrors, resistor chains and pnp arrays, and you can drop the signed-off doublet, or its Verilog-A view, into your own design.

## Getting started

### What you need

The project needs these tools on your PATH, as they are on the project's machines: `magic`, `netgen`, `xschem`, `ngspice`, `klayout`, `openvaf` (OpenVAF-reloaded, which compiles the Verilog-A view for ngspice) and `signoff`, the sign-off command that judges every layout and specification row. `PDK_ROOT` must hold `sky130A`. Python 3.11 or newer builds the environment in `.venv` from `pyproject.toml` (numpy, scipy, klayout, matplotlib and pytest).

### The two commands

| command | what it does |
|---|---|
| `make` | sets up the Python environment, draws every layout, netlists every schematic and testbench, compiles the Verilog-A view, characterises the extracted cells at every corner, recomputes the tutorial's figures beside them (`doc/study.md`), and ends by writing the datasheet, `doc/datasheet.md` |
| `make test` | runs the unit tests and the guard-ring check, then `signoff run` on both configurations, the model check and the Verilog-A comparison |

`make test` fails when the unit tests, the guard-ring check, either sign-off run, the model check or the Verilog-A comparison fails. A sign-off run that ends in `SIGNOFF OPEN` has failed only on the items listed in `signoff/pending`, and CI prints that list after `make test`. Only a last line of `SIGNOFF PASS` is signed off.

If you develop here, copy the locked specification files once with `make lock`, and never edit the copies under `signoff/`.

## What is signed off

The doublet and its reference pair are signed off. `signoff run signoff/doublet.toml` at commit bb95a60 (the run of `make` there) ends `SIGNOFF PASS doublet: 8 passed; not applicable: goals`: drc, lvs and pex pass for `doublet`, `refpair` and `ptat`, the doublet's LEF passes and equals the rebuilt one, every binding row holds at the four corners of the specification and at `ss_hot_low`, and all five planted faults are caught. The worst figure of each row in that run is:

| row | limit | worst | at |
|---|---|---|---|
| `gm_ratio` | 0.55 to 0.75 | 0.6654 | `ss_hot_low` |
| `p1db_ratio` | at least 1.6 | 1.977 | `ff_cold` |
| `hd3` | at most -60 dBc | -76.3 dBc | `ff_cold` |
| `noise_excess` | at most 3 dB | 2.61 dB | `ss_cold` |
| `gm_tracking` | at most 5% | 3.90% | `ff_cold` |
| `width`, `height` | at most 150 um | 140.02, 148.86 um | the GDS |
| `offset_systematic` | at most 1 mV | 1.2e-8 mV | `ss_cold` |
| `startup` | at most 50 us | 0.56 us | `ss_cold` |

The `startup` row covers the start from 0 V after a 10 us supply ramp and the return after the supply falls to 0 V, stays there 5 us and ramps back in 10 us. Both tails hold 90% of their current before the first ramp ends at every corner, and they take 0.56 us after the return ramp at `ss_cold` and none at the other corners (`doc/ptat.md`, "Start-up").

The stretch rows gate nothing. `hd2_mismatch` (-74.6 dBc in the worst of 40 samples), `offset_mismatch` (1.19 mV at 3 sigma) and `gm_drift` (2.83%) are met in the same run. The drift testbench sees the res_xhigh_po part of the PTAT resistor without its temperature coefficient, which ngspice drops, and `make drift` gives 2.14, 2.15 and 2.16% at 1.62, 1.80 and 1.98 V once the coefficient is put back (`doc/drift.md`, at commit bb95a60). The resistor is a composite of res_xhigh_po and res_high_po, whose positive coefficient cancels the drift (`doc/ptat.md`, "Resistor").

The primitives are not signed off. `signoff run signoff/primitives.toml` at commit 5513bd6 ends `SIGNOFF OPEN`: every test cell, the composite resistor's `res_composite` among them, passes drc, lvs and pex, and `mirror_n_ratio` (0.138% at worst), `mirror_p_ratio` (0.175%) and `pnp_dvbe` (0.229%) hold at tt, `ss_cold` and `ff_cold`, but `cap_ratio` has no cell yet, because the capacitor array is not built.

Outside the specification's corners, every row that the shortest testbenches measure holds at the six corner crossings (`doc/crossings.md`, `make crossings` at commit 030db69, whose cells are those of bb95a60). The gm-C biquad of release 0.2, its integrator and its capacitor array are not started. `signoff/pending` lists every open item, and the project's own tests list two known misses there (`misses:`), each with its reason.

## Drawing a primitive

### From the command line

You can draw a single primitive with your own parameters by naming it first, for example:

```
python -m kritanh.layout pair --ratio 7:2 --unit 40/0.5 --out build/user
python -m kritanh.layout doublet-core --ratio 6:3 --model nfet_01v8_lvt --unit 10/1 --out build/user
python -m kritanh.layout mirror --ratios 1,3 --unit 6/8 --out build/user
```

The primitives are `pair`, `doublet-core`, `mirror`, `cascode-mirror`, `cascode-mirror-p`, `resistors` and `pnp-array`, and `python -m kritanh.layout PRIMITIVE --help` lists the options of each, with the net names you can give its terminals. `resistors` draws equal segments (`--segments`, `--model`, `--length`) or a composite chain of res_xhigh_po and res_high_po segments in chain order, for example `--parts 3xres_high_po_0p35:2.35,1xres_xhigh_po_0p69:0.52,3xres_high_po_0p35:2.35` for the PTAT source's resistor. Each column's dummies are of that column's kind, and a segment must be at least 0.52 um long, because Magic's generator draws the body 0.16 um shorter than L. The products are those of a named cell. Each of the examples above, and a pfet cascode mirror, a three-segment resistor chain and a pnp array drawn the same way, matched its own netlist in `signoff extract` and passed Magic's and KLayout's DRC in `signoff run --only drc` at commit a44c6c5.

Every net name is checked before anything is drawn. A name must be a plain identifier, a primitive refuses one net given to two of its terminals, and a cell refuses a port that no device or ring reaches, a guard ring on a net that is not a port and a net that is no port and reaches only one kind of terminal (only the drains of like fingers, say) or only shorted dummies. The error names the parameter and the net, and suggests the nearest port, for example `RatioedPair drains[1]: net 'outnn' is no port and reaches only the drain of 4 like finger(s), so it floats; did you mean 'outn'?`.

### From Python

The command line builds on the classes of `kritanh.layout`, which you can use directly. A primitive gives rows of fingers, a plan places the rows in groups with their rings and names the ports, and `write_cell` draws the plan with Magic and writes the same products as the command line. This draws a 7:2 pair on the doublet's unit finger inside its own p+ guard ring:

```python
from kritanh.layout.cells import write_cell
from kritanh.layout.devices import Mos
from kritanh.layout.primitives import RatioedPair
from kritanh.layout.rows import Group, Plan

unit = Mos("nfet_01v8", 40, 0.5)
row = RatioedPair(7, 2, unit, source="s").row()
plan = Plan(groups=[Group([row])], ports=["inp", "inn", "outp", "outn", "s", "vss"])

width, height = write_cell(plan, "pair_7x2", "build/user")
print(f"pair_7x2 is {width} x {height} um")
```

Run it from the project's root with `.venv/bin/python`. It prints `pair_7x2 is 26.705 x 51.295 um`, and `build/user` then holds `pair_7x2.mag`, `pair_7x2.gds` and `pair_7x2.spice`. `tests/test_readme.py` runs this example as it stands here. The other primitives (`Doublet`, `SimpleMirror`, `CascodeMirror`, `CascodeMirrorP`, `ResistorArray`, `PnpArray`) and the named cells of `kritanh/layout/cells.py` are built the same way, and the cells are the best examples to copy.

### Ratios you can build

You can build a ratioed pair at every ratio m:n except 1:1, and a doublet at every wide:narrow ratio in which both numbers are at least 2. A device's centroid falls on the centre slot only if its slot positions add up to zero, so a device of one unit must stand on the centre slot itself. The two devices of a 1:1 pair would both need that slot, and so would the one-unit devices of pair A and pair B in a doublet with a 1 in its ratio. A refused ratio stops the build with the reason and the nearest ratios that can be built (doublet 1:5 names 2:5). Every ratio with m and n from 1 to 16 is covered by `tests/test_centroid.py`.

Most ratios fill the row with units alone. A pair of one unit against an odd count (1:3, 15:1) takes three dummy slots, because its single unit needs a row of odd length and the other device balances about it only with three slots left empty. A doublet whose slot magnitudes on one side add up to an odd number (15:8) keeps one mirrored pair of dummy slots. A two-unit device always stands on one mirrored pair of slots, so in a doublet with a 2 in its ratio pair B is the mirror image of pair A only in its larger devices.

| primitive | ratio | unit slots (with dummies) | dummies | tap columns |
|---|---|---|---|---|
| pair | 2:2 | 4 | 0 | 1 |
| pair | 1:3 | 7 | 3 | 0 |
| pair | 15:4 | 19 | 0 | 2 |
| pair | 15:1 | 19 | 3 | 2 |
| pair | 16:16 | 32 | 0 | 3 |
| pair | 19:19 | 38 | 0 | 3 |
| doublet | 2:2 | 8 | 0 | 1 |
| doublet | 4:2 | 12 | 0 | 1 |
| doublet | 16:2 | 36 | 0 | 3 |
| doublet | 15:4 | 38 | 0 | 3 |
| doublet | 15:8 | 48 | 2 | 5 |

The end dummies that each primitive adds (`--dummies`, one at each end by default) come on top of these.

## Reading the datasheet

`doc/datasheet.md` is written by `make datasheet`, the last step of `make`, from the runs that `make` leaves in `build/`. It opens with the cell, its pins, its operating conditions and its corners. The specification table gives every row at every corner, each value followed by its margin in parentheses: the distance to the nearest limit in the row's unit, positive where the row is met. The last two columns give the least margin and the status that `signoff` gave. Binding rows gate sign-off at every corner. Stretch rows are measured and printed and gate nothing, so a stretch row can read "missed (stretch)" on a signed-off cell.

The sections after it compare the long forms of the testbenches with the short ones that CI runs, plot Gm against input, the harmonic signature, the noise density and Gm per tail current over the bias range, give the drift over temperature with and without the resistor's coefficient, compare the Verilog-A view with the extracted cell, and show the size and a picture of the layout. Every table and plot ends with the command and the commit of the run that made it, so a figure without a run is never shown. When `make datasheet` lacks a run or a file, it stops and names it.

## The doublet in use

The doublet takes a differential voltage on `inp` and `inn` and sinks a differential current from `outp` and `outn`. Both outputs also sink the two tail currents, so the load must supply them and hold the output common mode. Leave `itune` open for the nominal tail, which the PTAT source sets to 10 uA per tail at tt and 27 C.

The figures below are those of the extracted cell at each corner's supply, with the inputs at a 1.2 V common mode and the outputs at 1.2 V. As in the dc, sig, noise and bias testbenches, `itune` carries the make-up current for the resistor's missing temperature coefficient (`benches/tc_makeup.sch`). Every figure comes from `signoff sim signoff/doublet.toml ranges` (`make ranges`) at commit 030db69, whose cells are those of bb95a60.

| corner | Gm (uS) | tails (uA) | into `vdd` (uA) | supply current (uA) | input common mode, Gm within 1% (V) | input common mode, tails within 1% (V) | output compliance (V) |
|---|---|---|---|---|---|---|---|
| tt | 177.8 | 20.08 | 19.01 | 39.1 | 1.080 to 1.337 | 0.922 to 1.80 | 0.675 to 1.80 |
| ss_hot | 159.2 | 23.45 | 21.50 | 45.0 | 1.084 to 1.335 | 0.963 to 1.62 | 0.741 to 1.62 |
| ss_cold | 158.0 | 14.26 | 13.29 | 27.5 | 1.075 to 1.343 | 0.922 to 1.62 | 0.634 to 1.62 |
| ff_cold | 196.4 | 17.88 | 17.73 | 35.6 | 1.068 to 1.355 | 0.914 to 1.694 | 0.663 to 1.98 |
| ss_hot_low | 208.3 | 30.93 | 28.33 | 59.3 | 1.095 to 1.330 | 1.024 to 1.62 | 0.735 to 1.62 |

Gm is the slope of the differential output current at zero input. The tails are the sum of the currents into `outp` and `outn`, and the supply current adds the PTAT source's own current into `vdd` to them. The ranges are defined as follows, and none reaches past the supply.

| figure | held at | holds while |
|---|---|---|
| input common mode, Gm within 1% | outputs at 1.2 V | Gm from a plus and minus 1 mV input is within 1% of its value at 1.2 V, and the tails are within 1% of theirs |
| input common mode, tails within 1% | outputs at 1.2 V | the tails are within 1% of their value at 1.2 V |
| output compliance | both outputs swept together, 10 mV differential input at a 1.2 V common mode | the differential output current and the tails are each within 1% of their values at 1.2 V |

Gm moves with the input common mode by about 0.8% per 100 mV at tt. Most of that is the body effect, because the pairs' sources follow the common mode and the slope factor of their devices falls as the sources rise. The rest is the tails' current, which rises with their drain voltage. A 1% band therefore spans only about 0.13 V either side of 1.2 V, while the tails hold their current from about 0.92 V up. At `ff_cold` the tails' current rises by 1% at 1.69 V, below the supply. The lower end of the output compliance is where the pair devices leave saturation, about 56 mV above the pairs' source node (0.620 V at tt), and every upper end is the supply.

The make-up current stands in for the res_xhigh_po part of the PTAT resistor alone, so it is small: 0.04% of the tail at tt and 27 C, and at the other corners the tails with it differ from the startup testbench's tails without it by 1.016 times at `ss_hot`, 0.987 at `ss_cold`, 0.988 at `ff_cold` and 1.014 at `ss_hot_low`. The testbench supplies it outside `vdd`, and the silicon's own source would carry it, so its current into `vdd` would be higher than the table's by those ratios. At `ss_hot_low` the silicon would therefore draw about 28.33 x 1.014 + 30.93 = 59.7 uA, where the source with four res_xhigh_po segments would have drawn about 28.75 x 1.25 + 39.12 = 75.1 uA. The README up to commit 3093d0e gave 54.3 uA for that source, because it divided by the ratio where it should have multiplied. The plan of record budgets about 50 uA for the doublet without naming a corner ("Budgets"), and the doublet draws 39.1 uA at tt. The amplifier-held source draws 6.6 uA more than the self-biased one did at tt, because its core carries 2.5 uA per branch, its amplifier with its bias diodes a further 3.4 uA, and the start-up's pull-up MPU, which stays on, 0.55 uA.

The figures were checked at one point each. Gm at tt agrees with 4A/(1+A)^2 x I/(n UT), which the model check of `doc/characterisation.md` gives as 17.706 uS per uA of tail, 177.8 uS for the 10.04 uA tail. The supply current at tt agrees with the startup testbench, which runs the source without the make-up current (19.01 uA into `vdd` and 10.04 uA per tail, 39.1 uA). `tests/test_ranges_hand.py` predicts the Gm band at tt from one kit unit finger and one 6/8 um tail at the same currents, 1.082 to 1.335 V. The output compliance has no check by hand.

## Cells

| cell | contents | ports |
|---|---|---|
| `doublet` | the doublet core (15:4 and 4:15 on a W/L = 40/0.5 um unit) inside a p+ guard ring, two 10 uA tails of one 6/8 um device each, and its own PTAT source | vdd vss inp inn outp outn itune |
| `refpair` | the 19:19 reference pair inside a p+ guard ring, one 20 uA tail from the same mirror design, and its own PTAT source | vdd vss inp inn outp outn itune |
| `ptat` | the PTAT source alone: a pnp_05v5 1:8 array, a composite resistor of one res_xhigh_po and six res_high_po segments, a low-threshold loop held by an amplifier, and its start-up | vdd vss iout |
| `gm_doublet`, `gm_pair` | the transconductor blocks of the two tops, drawn alone | vss inp inn outp outn iref |
| `pair_15x4`, `pair_19x19` | test cells of the ratioed common-centroid pair | inp inn outp outn s vss |
| `mirror_n` | test cell of the cascoded nfet mirror, ratios 1 and 2, on 9/8 um mirror devices, 10/1 um cascodes and a 4.25 um res_xhigh_po bias resistor, which hold its ratio down to 0.5 V at 125 C | iin out1 out2 vss |
| `mirror_p` | test cell of the cascoded pfet_01v8 mirror, ratios 1 and 2 | iin out1 out2 vdd vss |
| `pnp_1x8` | test cell of the pnp_05v5 1:8 common-centroid array (3 x 3, the single unit in the centre) | e1 e8 vss |
| `res_array` | test cell of the res_xhigh_po array, four segments in series inside a ring of dummies | ra rb vss |
| `res_composite` | test cell of a composite chain, two res_high_po segments on each side of one res_xhigh_po, inside a ring of dummies of each column's kind | ra rb vss |
| `guard_p` | test cell of the p+ guard ring around one nfet | d g s vss |

The PTAT source in each top sets the tail reference, 10 uA per tail at tt and 27 C. Current into `itune` adds to it. `doc/ptat.md` describes the source and its figures.

The doublet with its PTAT source is 140.02 x 148.86 um (20843 um2) in the rows `width` and `height` of `signoff run signoff/doublet.toml` at commit bb95a60, which measure the bounding box of the GDS. Its LEF abstract (`views/doublet.lef`) is 140.02 x 148.735 um, because it leaves out the implant that reaches 0.125 um past the cell's lower edge.

You can draw any cell alone with `python -m kritanh.layout CELL --out build/layout`. For each cell the folder receives the `.mag` with the `.mag` of every device cell that the kit's generators drew for it, so that the cell opens in Magic by itself, the GDS, a SPICE netlist of the cell for LVS (`CELL.spice`, every device but the shorted dummies) and, for `doublet`, the LEF. They land there only when Magic has drawn the whole cell, and a failed build writes nothing, not even the device cache `devices.json`. The size the command prints is the bounding box of the GDS, which is what `signoff` measures. An unknown cell name lists the known cells and primitives.

## Layout

Each unit finger is one nf=1 device from the kit's generator. Rows of fingers are routed on metal2 tracks below the row (sources and drains) and above it (gates), and the tracks are joined by metal3 spines to the right of the cell, where the ports are labelled. A p+ guard ring of tap, licon, li1, mcon and metal1 closes around each group of rows. A group of pfets sits in one nwell inside an n+ ring on its supply.

Units are ordered so that the centroid of every device falls on the middle slot of its row. In the 15:4 doublet pair B is the mirror image of pair A. Where the slot positions on one side of the doublet's row add up to an odd number, no order puts every centroid on the middle slot, so one pair of slots near the row ends is left to dummies (15:8 takes two). Substrate tap columns stand in the middle slot of an even row and every ten slots, so no diffusion is farther than about 10 um from a tap.

Each tail is one long 6/8 um device that mirrors a diode of the same size on the `itune` node, with a dummy at each end. The tails have no cascode, because a cascode's own saturation voltage does not fit under the pair sources at twice the hot tail current. `doc/characterisation.md` gives the reasoning and the figures. The cascoded mirrors (`mirror_n`, `mirror_p`) stay primitives of the library with their own test cells.

Each top is three groups stacked from the bottom. The first holds the pnp array, the resistor array and its dummies, the tail mirror and the PTAT loop pair on three rows of the pnp's height, the second holds the pair in its own p+ guard ring, and the third holds the PTAT's pfet mirror in its well. The pnps of the array sit on the kit's array pitch, so that their collector rings abut, and each base ring is contacted and wired to `vss`, because LVS treats a terminal fed only through its well as open.

## Testbenches

`signoff run signoff/doublet.toml` runs five testbenches on the extracted cells at the four corners of the specification and at `ss_hot_low` (ss, 1.62 V, 125 C, low passives), a corner of the project's own where the tails have the least headroom, and a sixth, the drift testbench, at tt only.

| testbench | measures |
|---|---|
| `benches/dc.sch` | Gm ratio, offset and 1-dB Gm range from a dc sweep, and the slope factor of a unit finger. A transient after a 10 us supply ramp gives the state both tops start into, and the run fails when either cell's tail sum departs by more than 1% from it or along the sweep |
| `benches/sig.sch` | HD3 at 10 mV and the 1-dB compression amplitudes from a coherent transient signature at 100 kHz, and HD2 under mismatch |
| `benches/noise.sch` | input noise of both cells at 1 MHz, with every device's share in the log |
| `benches/bias.sch` | Gm per tail current of the doublet over 0.5 to 2 times the nominal tail, each point set by bisecting `itune` |
| `benches/startup.sch` | start-up of both tops after a 10 us supply ramp, and their return after the supply dips to 0 V for 5 us, each timed to the last moment a tail is under 90% of its current before the dip |
| `benches/drift.sch` | Gm and tails of the doublet at -40, 0, 27, 85 and 125 C (`option temp` in the control block), each held to the state a 10 us supply ramp starts into at that temperature, with no current into `itune` |

`benches/ranges.sch` measures the doublet's input common-mode range, output compliance and current into `vdd` (its post is `kritanh/analysis/ranges.py`). No row of the specification reads it, so `signoff run` leaves it out, and you run it with `signoff sim signoff/doublet.toml ranges` once `make build/benches/ranges.spice` has netlisted it.

ngspice drops the temperature coefficient of res_xhigh_po, so the dc, sig, noise, bias and ranges testbenches add to `itune` the difference that the card's tc1 and tc2 make to the res_xhigh_po part of the PTAT resistor (`benches/tc_makeup.sch`). ngspice applies the coefficient of the res_high_po part itself. The startup testbench runs the sources alone, and so does the drift testbench, whose figure with the coefficient comes from `make drift`.

`signoff run signoff/primitives.toml` runs three more: `benches/tb_mirror_n.sch` and `benches/tb_mirror_p.sch` for the ratio error of the two cascoded mirrors, and `benches/tb_pnp.sch` for the delta-VBE of the pnp array against two kit devices at 8:1.

You choose the long form of the dc, sig and noise testbenches with `--at long=1 --samples 0`, as `make long` does. Each deck holds `.param long = 0` and reads it with `.csparam`, so the short form that CI runs is unchanged.

`benches/va.sch` runs the Verilog-A view beside the extracted doublet at tt. No row reads it, so `signoff run` leaves it out, and `make va-check` runs it with `signoff sim`.

After the sign-off runs, `make test` runs `python -m kritanh.analysis.model_check`, which compares the sum-of-tanh model (`kritanh/analysis/model.py`) with the extracted cells at tt and fails outside its tolerances. `doc/characterisation.md` holds the figures of the last whole run.

## More runs

Besides the two commands, the Makefile has runs that you start when you need them.

`make tail-sweep` runs the tail and unit sizing sweep on hand-written schematics and rewrites `doc/tail_sweep.md`. `make headroom` runs the PTAT source outside `signoff` with a resistor that carries its temperature coefficient and over the supply range, and rewrites `doc/headroom.md`.

`make ptat-split` replaces each copy of the PTAT source by an ideal one, alone and together, on the schematic and on the extracted `ptat` of the last whole sign-off run, and rewrites `doc/ptat_split.md` with the output over the supply at every corner and over temperature at tt at three supplies (about 1 minute on 3 cores). `python -m kritanh.study.supply_hand --corner tt ss_cold` compares the source's supply sensitivity with a hand estimate from its operating point and measures its loop gain and phase margin.

`make ptat-loop` finds every equilibrium of the PTAT loop, alone and inside both extracted tops at every corner and in 40 mismatch samples, and rewrites `doc/ptat_loop.md` (about an hour on 8 cores). `make startup-mismatch` runs the startup testbench on 40 mismatch samples at tt. `python -m kritanh.study.spread build/study/startup_mismatch/spec/startup startup_tail_dbl_ua` prints the mean, sigma and range of any figure over the samples of such a run.

The characterisation that `make` runs is the whole `signoff run signoff/doublet.toml` with the model check, the testbenches of the mirrors and the pnp array, and four more runs, each of which you can start alone:

| command | what it does | time |
|---|---|---|
| `make long` | runs the long forms of the dc, sig and noise testbenches at every corner into `build/study/long`: 0.5 mV steps, the tutorial's -50 dBV test level and 31 amplitudes 1 dB apart from 10 mV, and the noise density from 1 kHz to 100 MHz | about 2.5 minutes on 4 cores |
| `make drift` | runs the drift testbench at tt at 1.62, 1.80 and 1.98 V, then again with the res_xhigh_po segment of the PTAT source replaced by a plain resistor that carries the card's tc1 and tc2, checks the resistor chain's R(T) against the cards, and rewrites `doc/drift.md` | about 15 seconds |
| `make va-check` | runs the va testbench at tt and compares the Verilog-A view with the extracted doublet, writing `build/study/va/compare.csv` | under a minute |
| `make datasheet` | writes `doc/datasheet.md` and its plots in `doc/datasheet/` from the runs above, and stops with the name of the run or file it lacks | seconds |

`make veriloga` rewrites `views/doublet.va` from the last whole `signoff run signoff/doublet.toml` and an .ac run of that run's extracted doublet. It refuses a run that was not whole, or whose built files changed since.

`make check-rings` runs the project's guard-ring check on the built `doublet` and `refpair` layouts, and `make test` runs it after the unit tests and before the sign-off runs.

`make study` recomputes the tutorial's figures and writes `doc/study.md` beside the last whole `signoff run signoff/doublet.toml` and `make long`, and `make` runs it. `make crossings` runs the shortest testbench of each block at the corner crossings and writes `doc/crossings.md` (about 2 minutes on 8 cores). Both are described under Studies.

## Studies

`doc/study.md` recomputes in code the doublet figures that the tutorial gives for the bipolar cell (Sections II to IV), once with VT at 300 K and once for the MOS doublet with n UT, where n is the unit finger's slope factor that the dc testbench measures at each corner. It puts the paper's value, the recomputed one and the one `signoff` measured side by side (HD3 at -50 dBV from the long form of the sig testbench, the rest from the whole sign-off run), names the figures that differ by more than 10% with their cause, and lists the figures it does not recompute with the reason. None of these figures is a pass mark. `tests/test_study_paper.py` compares each recomputed figure with a hand calculation (for example, 4A/(1+A)^2 at A = 4 is 0.64).

`doc/crossings.md` holds the shortest testbench of each block (the dc testbench of the doublet and the reference pair, the startup testbench of their PTAT sources, and the ratio and delta-VBE testbenches of the primitives) at six crossings of process, supply, temperature and passives that the specification's corners leave out. `signoff/crossings.toml` and `signoff/crossings_primitives.toml` add the crossings as corners to the two sign-off configurations, and only `make crossings` uses them, through `signoff sim`. Every verdict in the report is signoff's own.

## Planted faults

`signoff run signoff/doublet.toml` plants five faults, each a patch in `tests/faults/` that it applies to a copy of the project, and requires the named item to fail on that copy while it passes on the project.

| fault | what the patch does | caught by |
|---|---|---|
| `ratio_15_8` | the narrow devices of both pairs take 8 units in place of 4, in the schematic and in the layout | row `gm_ratio` |
| `ratio_mirrored` | pair B takes pair A's orientation, in the schematic and in the layout | row `offset_systematic` |
| `open_finger` | the drain of one finger of pair A's wide device is not wired to its track, in the layout only | LVS |
| `floating_drain` | one finger of pair A's wide device has its drain on a net of its own in the cell's plan | the layout builder's net check (`make layouts` stops with `so it floats`) |
| `no_guard_ring` | the pair's guard ring is not drawn, in the layout only | `make check-rings` |

A missing guard ring changes nothing that extraction sees, because the substrate is one net, so the project checks the rings itself. `python -m kritanh.checks.rings LAYOUT.gds[:CELL] ...` reads each GDS with KLayout's Python module and takes the pair's devices to be every poly-over-diffusion gate of the unit's size (40 by 0.5 um, or `--gate W L`). It passes a cell only when tap, licon, li1, mcon and metal1 each form a closed loop around all of them. Two contact cuts join when their nearest edges lie at most 0.45 um apart in a straight line, so a diagonal joint counts at its true length. This passes the joints where Magic's contact arrays meet the cut in each corner of a ring, and it fails one missing cut in a side. A missing corner cut fails in `doublet`, but at `refpair`'s corners the licon cuts left lie 0.449 um apart and pass. That case is an expected failure in `tests/test_rings.py` and is listed in `signoff/pending` as `misses:rings_licon_corner_cut`. A failing cell prints the first layer that fails and where, for example `doublet: FAIL: the metal1 ring has a gap at (32.050, 61.642) um`. The check exits 1 when a ring fails and 2 when a layout can't be read or a cell is not in it.

The mirrored ratio can't be caught by row 3. Its transfer is twice one ratioed pair's, whose odd part equals the correct doublet's, so HD3 and the fundamental do not move while HD2 and the offset do. `tests/test_fault_row3.py` still plants the fault and expects row 3 to fail at tt, ss_hot and ff_cold. It is marked as an expected failure, and the miss is listed in `signoff/pending` as `misses:ratio_mirrored_row3` with the HD3 it measured.

## Views

| view | what it is | kept as |
|---|---|---|
| symbol | the xschem symbol of the doublet | `xschem/doublet.sym` |
| LEF | Magic's abstract of the layout, which `signoff run` holds equal to the rebuilt one | `views/doublet.lef` (`make views`) |
| Verilog-A model | the sum of two tanh pairs, with the tail, slope factor, offset and input capacitance of the extracted doublet at tt | `views/doublet.va` (`make veriloga`), compiled to `build/va/doublet.osdi` by `make build` |
| datasheet | the cell, its pins and conditions, every row of the specification at every corner with its margin, the plots, the drift, the Verilog-A comparison and a picture of the layout | `doc/datasheet.md` and `doc/datasheet/` (`make datasheet`, the last step of `make`) |

The Verilog-A model has the doublet's ports in the same order (`vdd vss inp inn outp outn itune`), so you can put it where the cell stands in a testbench: load `build/va/doublet.osdi` into ngspice (`osdi build/va/doublet.osdi` in `.spiceinit`) and instantiate the module `doublet_va` through a `.model` of that type. Its header says what it leaves out, chiefly the output conductance, the PTAT source's temperature behaviour and the slope factor's change with current, which sets the cell's HD3 near 10 mV. `make va-check` compares it with the extracted doublet at tt: Gm(0) and the 1-dB compression amplitude within 5%, HD3 at 50 mV within 3 dB, and the input capacitance within 5%. The datasheet gives the figures of the last comparison.

## Repository

| folder | holds |
|---|---|
| `kritanh/layout` | the Tcl writer, primitives and cells |
| `kritanh/analysis` | testbench post-processing, the sum-of-tanh model and its check, and the datasheet generator |
| `kritanh/study` | the bias studies (tail sweep, headroom, PTAT loop, PTAT split, supply hand check, drift, spread over mismatch), the tutorial recomputed and the corner crossings report |
| `kritanh/checks` | the guard-ring check |
| `xschem` | cell schematics and symbols, and the project's `xschemrc` |
| `benches` | xschem testbenches |
| `signoff` | sign-off configurations, the locked specification copies and the pending list |
| `views` | hand-over views: `doublet.lef`, rebuilt from the layout by `make views`, and the generated Verilog-A model `doublet.va` |
| `doc` | the generated datasheet and its plots, the characterisation report, the PTAT source, the drift run, the headroom run, the PTAT loop study, the PTAT split, the tail sweep, the tutorial study, the corner crossings and the design review table |
| `tests` | pytest cases, with their inputs in `tests/cases` and the planted faults in `tests/faults` |
