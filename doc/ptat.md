# PTAT source

Each top (`doublet`, `refpair`) carries its own PTAT source, which sets the tail reference so that Gm = I/(2 n UT) holds over temperature to first order. The same source is signed off alone as the cell `ptat`. Every figure on this page comes from `signoff run signoff/doublet.toml` at commit c30ea0c and `make headroom` at commit d6c6983, unless its row names another run.

## Circuit

Two pnp_05v5 groups in a 1:8 ratio develop delta-VBE = UT ln 8 (53.8 mV at 300 K) across a res_xhigh_po resistor. A self-biased loop holds the emitter of the single unit and the top of the resistor at the same voltage, and its pfet mirror copies the core current eight times into the tail reference diode.

| device | type and size | units | drain | gate | source |
|---|---|---|---|---|---|
| Q1 | pnp_05v5_W3p40L3p40 | 1 | (collector vss) | (base vss) | (emitter e1) |
| Q8 | pnp_05v5_W3p40L3p40 | 8 | (collector vss) | (base vss) | (emitter e8) |
| R1 to R4 | res_xhigh_po_0p69, L = 3.8 um | 4 in series | r to e8 | | |
| M1 | nfet_01v8_lvt, 6/4 um | 4 | ng | ng | e1 |
| M2 | nfet_01v8_lvt, 6/4 um | 4 | pg | ng | r |
| M3 | pfet_01v8_lvt, 12/2 um | 3 | pg | pg | vdd |
| M4 | pfet_01v8_lvt, 12/2 um | 3 | ng | pg | vdd |
| M5 | pfet_01v8_lvt, 12/2 um | 24 | iout (itune in the tops) | pg | vdd |
| MPU | pfet_01v8, 0.42/2 um | 1 | st | ng | vdd |
| MSD | nfet_01v8, 1/1 um | 1 | st | ng | vss |
| MST | nfet_01v8, 1/1 um | 1 | pg | st | vss |

M1 and M2 carry equal currents because M3 and M4 are equal, so their gate-source voltages match and the loop puts V(e1) - V(e8) across the four resistor segments. The core current is about 1.25 uA per branch at tt and 27 C, and M5 gives eight times that, 10 uA, into the 6/8 um diode on `itune`, which each tail mirrors one to one (the reference pair's 20 uA tail is two such units). Current that you drive into `itune` adds to it.

## Headroom at 1.62 V and -40 C

At ss and -40 C the pnp needs about 0.8 V, and a diode-connected pfet_01v8 with L of 1 um or more would need 1.1 to 1.26 V on top of it, more than the 1.62 V supply. The loop therefore uses low-threshold devices. The branch of the pfet diode M3 needs VSG(M3) + VDS(M2) + VEB(Q1), and the branch of the nfet diode M1 needs VSD(M4) + VGS(M1) + VEB(Q1). At ss and -40 C, at the 0.64 uA that Q1 carries there, the W3p40 pnp needs 49 mV less VEB than the W0p68 one (0.796 against 0.845 V). About 30 mV of that comes from its 4.3 times larger saturation current at -40 C, and the rest from its emission coefficient, 1.00 against 1.03 in the kit's cards. `tests/test_pnp_saving.py` takes the figure from an operating point of the two kit devices and checks it against the cards by hand (49.0 against 48.5 mV). Wide lvt devices in weak inversion keep VSG(M3) at 0.64 V and VGS(M1) at 0.60 V there, body effect included, which leaves 0.19 V across M2 and 0.23 V across M4 (`doc/headroom.md`).

A self-biased loop was chosen over an amplifier-driven one. An amplifier would give its pfets more headroom and a better supply rejection, but it adds offset to the 53.8 mV and needs compensation, and a quick schematic trial of one, not kept in this repository, settled in a third, high-current state when its amplifier was biased from the loop itself. The self-biased loop has the usual two states, and the start-up circuit removes the zero-current one.

## Start-up

The zero-current state also solves the loop. While `ng` is low, MPU pulls `st` up and MST pulls `pg` down, which turns the pfet mirror on. Once current flows, `ng` rises above 1 V, MSD pulls `st` down, and MPU, whose gate is on `ng`, turns off, so the start-up path draws almost nothing in operation.

The startup testbench (`benches/startup.sch`) ramps vdd from 0 in 10 us with `itune` carrying no current, and runs to 300 us. Its post-processing (`kritanh/analysis/startup.py`) takes the final mean of each tail over the last 100 us, fails on a ripple over 1% there or on a final tail under half the corner's nominal, and times start-up from the end of the ramp to the last moment either tail is under 90% of its final mean.

| corner | tail, doublet (uA) | tail, reference pair (uA) | ripple over the last 100 us (%) | `startup_us` | current into `vdd` of one top (uA) |
|---|---|---|---|---|---|
| tt | 10.02 | 10.02 | 0.00015 | 0 | 12.43 |
| ss_hot | 11.57 | 11.57 | 0.00005 | 0 | 14.44 |
| ss_cold | 5.14 | 5.14 | 0.00013 | 0 | 6.37 |
| ff_cold | 9.49 | 9.49 | 0.00004 | 0 | 11.71 |
| ss_hot_low | 15.27 | 15.27 | 0.00002 | 0 | 19.13 |

Both tails already hold 90% of their final current before the ramp ends, so `startup_us` is 0 at every corner. The current into `vdd` is the PTAT source's own, because the tails draw their current through `outp` and `outn`. The doublet therefore draws the figure in the table plus its two tails, 12.43 + 2 x 10.02 = 32.5 uA at tt, against the budget of about 50 uA (the plan of record, "Budgets").

Under mismatch the start-up holds as well. `make startup-mismatch` runs the startup testbench on 40 mismatch samples at tt with the settings that `signoff` gives ngspice. In every sample both tails held 90% of their final current before the ramp ended, so `startup_us` is 0 in all 40. The final tails ranged from 9.14 to 11.32 uA in the doublet (sigma 0.54 uA) and from 9.16 to 10.99 uA in the reference pair (sigma 0.46 uA), with a ripple of at most 0.0012%. These figures come from `signoff sim signoff/doublet.toml startup --corner tt --samples 40`, the command of that target, at commit 280a8da, whose cells and startup testbench are those this page describes.

## Equilibria

The loop has exactly one operating point besides zero current, and it holds at every corner and in every mismatch sample tried. `make ptat-loop` shows this in two ways and writes `doc/ptat_loop.md`, from which the figures below are taken (run on the design and testbench of commit f1d7a3b).

The mirror gate `pg` is forced by a voltage source and swept from the supply to ground. Every other node then follows in one way only, because the rest of the loop is a chain of monotonic stages (M4 into the M1 and Q1 diodes, M2 degenerated by the resistor and Q8, and the start-up inverter). So every equilibrium of the whole loop is a zero of the current that the loop drives into the forcing source, and it holds when that current falls as the gate rises.

- On the schematic of `ptat` alone, with zero-volt meters in M3, M2 and MST, the loop pair returns 3.1 to 9.6 times the mirror current at 1 nA and 1.8 to 2.8 times at 100 nA. The ratio falls through 1 near the designed current, and at 1 uA the incremental return ratio is 0.43 to 0.75. The single crossing lies at 0.62 uA (`ss_cold`) to 1.86 uA (`ss_hot_low`) per branch, and there is no other crossing between the supply and ground. Because the loop gain exceeds 1 down to 1 nA, the loop leaves any current above that by itself. The start-up device is needed for the state with no current at all. Two hand figures check the sweep at tt. With the resistor's drop negligible and both nfets in weak inversion, the loop returns 8^(1/(1 + n)) of the mirror current, 2.4 for a slope factor n of 1.4, against 2.42 at 100 nA. At the crossing, UT ln 8 (53.8 mV) over the four segments (about 12.0 kohm each with their heads) gives 1.12 uA, against 1.17 uA.
- Inside the extracted `doublet` and `refpair`, in the run folders of the dc testbench at the five corners and in its 40 mismatch samples at tt, each top has one crossing, stable, with a tail sum of 18.2 to 22.4 uA at tt. Released from 20 mV above and below it, every top came back within 1% of its tail in 20 us.

### The states the earlier dc sweep found

Until commit 280a8da the dc testbench swept with a 1 Tohm shunt on every node and the sparse solver. In mismatch samples 9, 19, 23, 38 and 40 that sweep left one top at 0.1 uA or at about 195 uA. `make ptat-loop` repeats that sweep and finds the same five samples. None of these states is a state of the circuit. In each of those five sweeps one res_xhigh_po segment carries 3.5 to 3.7 GV at some point, against 9 to 19 mV in every other sweep. The kit's model of the resistor body scales its value by 1.1228 - 0.1228 sqrt(1 + (1.304 Efac V)^2), where V is the voltage across the body and Efac is about 0.20 for a 3.8 um segment, so a segment turns into a negative resistance above about 34 V. A simulator that reaches that branch in a Newton iterate can settle there. In one trial outside the project, a transient of sample 4 run without a largest step settled on such a state from the supply ramp and held it for 30 us, with 72 V across one segment, because such a state solves the model's equations. No resistor on this die can hold tens of volts, so the design was not changed. The testbench was changed so that it refuses to report from such a state (`doc/characterisation.md`, "Testbenches"), and its post-processing refuses any sweep whose tail sums depart from the state the circuit starts into.

## Supply and temperature

`make headroom` (`doc/headroom.md`) runs the source outside `signoff` on the schematic netlist. Over the supply, the loop gives out only under 1.40 V at `ss_cold`, the tightest corner, which leaves 220 mV under 1.62 V. The output rises by 26 to 73 %/V of its value from 1.62 to 1.98 V, mostly because M4 and M5 see a drain voltage that follows the supply while M3's is fixed by its diode. A cascoded output or an amplifier-driven loop would improve this, and no row of the specification depends on it, because every row is a ratio or is measured at the nominal tail of its own corner.

ngspice simulates the kit's res_xhigh_po without its card's tc1 and tc2, so the simulated source gives too little current at 125 C and too much at -40 C. The dc, sig, noise and bias testbenches add the difference to `itune` from `benches/tc_makeup.sch`, estimated as 10 uA at tt and 27 C scaled with absolute temperature over the corner's sheet resistance. `make headroom` checks that estimate with plain resistors of the kit's 25 C value that carry tc1 and tc2, and then drives the doublet's tails to twice that nominal.

| corner | kit resistor | plain resistor with tc1, tc2 | kit resistor with the make-up current (bias testbench) | tail at twice nominal | tail vds against vdsat there | Gm/I at twice nominal |
|---|---|---|---|---|---|---|
| ss_hot | 11.55 uA | 14.76 uA | 14.99 uA | 29.56 uA | 0.644 against 0.647 V | -2.04% |
| ss_hot_low | 15.25 uA | 18.80 uA | 19.11 uA | 37.63 uA | 0.633 against 0.746 V | -1.60% |

The first two columns are the headroom run on the schematic, the third is the nominal tail of the bias testbench on the extracted cells. The make-up current therefore overestimates the corrected tail by 1.6% at both hot corners, against a correction of 28% and 23%. At twice nominal on `ss_hot_low` the tail sits about 0.1 V into its linear region and the reference node reaches 1.35 V, which leaves 0.27 V across M5, and Gm per tail current still holds within 1.6%.

The startup testbench runs the source alone, without the make-up current.

## Layout

Each top stacks three groups. The bottom group holds the pnp array (3 x 3, the single unit in the centre, on the kit's 6.44 um array pitch so that the collector rings abut), the resistor array with a dummy on each end and a row of dummies above and below, the tail mirror on the bottom row and the loop pair M1 and M2 (in the order 2 1 2 1 1 2 1 2, with a dummy at each end and MSD and MST beyond them) on the top row. All three rows are about the pnp's height. The middle group is the pair in its own p+ guard ring, and the top group is the pfet mirror in one nwell inside an n+ ring on `vdd`. M3 and M4 each have three units placed about the centre of that row, within a third of a slot, and M5's twenty-four units fill the rest. Every pnp base ring is contacted and wired to `vss`, because LVS treats a terminal fed only through a well as open.

| cell | bounding box (um) | area (um2) |
|---|---|---|
| `doublet` | 120.42 x 138.945 | 16732 |
| `refpair` | 119.22 x 137.345 | 16374 |
| `ptat` | 113.22 x 82.775 | 9372 |

The areas are the figures `doublet.area_um2`, `refpair.area_um2` and `ptat.area_um2` of the run of this page, and the doublet's box is its rows `width` and `height`. The boxes of `refpair` and `ptat` were read from the same GDS files with KLayout, and their products are those areas. Each box includes an n+ implant (nsdm) along the bottom edge, which reaches 0.125 um below the lower edge of the cell's other layers. The doublet's LEF abstract (`views/doublet.lef`) starts at that edge, so it is 120.42 x 138.82 um.

## Primitives

The source is built from three primitives of the library, each signed off alone in `signoff/primitives.toml`. The results below are from `signoff run signoff/primitives.toml` on the cells of commit c30ea0c.

| primitive | test cell | row | result |
|---|---|---|---|
| `PnpArray` | `pnp_1x8` | `pnp_dvbe`, at most 1% | 0.019 to 0.229% (worst at ss_cold) |
| `ResistorArray` | `res_array` (four 2 um segments) | drc, lvs and pex only | clean |
| `CascodeMirrorP` | `mirror_p` (1:1:2, pfet_01v8 20/2 um units) | `mirror_p_ratio`, at most 1% | 0.088 to 0.175% (worst at ss_cold) |

The pnp testbench (`benches/tb_pnp.sch`) feeds 300 nA into each half of the array and compares its delta-VBE with two kit devices at 2.4 uA and 300 nA, a current at which the kit's own high-injection and recombination terms leave the two within 0.2% of each other. `tests/test_pnp_hand.py` checks the array's delta-VBE against UT ln 8 at -40, 27 and 125 C (within 1.3%, against a tolerance of 3%, while ln 7 and ln 9 lie 6% away).

The PTAT source does not use `CascodeMirrorP`, because a cascode does not fit in the loop at 1.62 V and -40 C.

## Not covered here

The resistor's body noise is not simulated, because the kit's res_xhigh_po carries no noise model for its behavioural body. The PTAT source's own mismatch moves the tail current of each top by a sigma of 5.4% (doublet) and 4.7% (reference pair) in the dc testbench's 40 samples at tt, and Gm with it, while Gm per tail current stays within 0.5%. No row of the specification holds the absolute tail under mismatch. Gm from -40 to 125 C is in `doc/drift.md`: with the card's coefficient on the resistor it spreads by 57.2% of its value at 27 C, against the 10% of the stretch row `gm_drift`.

With the pnps in the tops, Magic's resistance extraction leaves the collector of some pnps on a node of its own, so `signoff/doublet.toml` keeps `parasitics = "c"` for every cell. The extracted netlists then carry no wire resistance, and `vos_mv` is zero to within 1e-7 mV, where the extraction with resistance gave 0.02 to 0.04 mV before the source was added (commit b481a43).
