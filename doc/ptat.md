# PTAT source

Each top (`doublet`, `refpair`) carries its own PTAT source, which sets the tail reference so that Gm = I/(2 n UT) holds over temperature to first order. The same source is signed off alone as the cell `ptat`. Every figure on this page comes from `signoff run signoff/doublet.toml` at commit 97cc1d0 (the run of `make` there) unless its paragraph or table names another run.

## Circuit

Two pnp_05v5 groups in a 1:8 ratio develop delta-VBE = UT ln 8 (53.8 mV at 300 K) across a res_xhigh_po resistor. Two equal pfet sources, M3 into the resistor and M4 into the single pnp, carry the core current. An amplifier compares the top of the resistor (`r`) with the emitter of the single unit (`e1`) and drives the pfets' common gate `pg` until the two are equal, so the core current is UT ln 8 over the resistor. M5 copies four times the core current into the tail reference diode.

| device | type and size | units | drain | gate | source |
|---|---|---|---|---|---|
| Q1 | pnp_05v5_W3p40L3p40 | 1 | (collector vss) | (base vss) | (emitter e1) |
| Q8 | pnp_05v5_W3p40L3p40 | 8 | (collector vss) | (base vss) | (emitter e8) |
| R1 to R4 | res_xhigh_po_0p69, L = 1.7 um | 4 in series | r to e8 | | |
| M3 | pfet_01v8_lvt, 12/4 um | 3 | r | pg | vdd |
| M4 | pfet_01v8_lvt, 12/4 um | 3 | e1 | pg | vdd |
| M5 | pfet_01v8_lvt, 12/4 um | 12 | iout (itune in the tops) | pg | vdd |
| M1 | nfet_01v8_lvt, 6/4 um | 8 | od | r | ot |
| M2 | nfet_01v8_lvt, 6/4 um | 8 | pg | e1 | ot |
| M6 | pfet_01v8_lvt, 12/4 um | 1 | od | od | vdd |
| M7 | pfet_01v8_lvt, 12/4 um | 1 | pg | od | vdd |
| M9 | nfet_01v8_lvt, 6/4 um | 1 | ot | nb | vss |
| M8 | pfet_01v8_lvt, 12/4 um | 2 | nb2 | pg | vdd |
| M10 | nfet_01v8_lvt, 6/4 um | 1 | nb | nb | vss |
| M11 | nfet_01v8_lvt, 6/4 um | 1 | nb2 | nb2 | nb |
| MPU | pfet_01v8, 0.42/2 um | 1 | st | nb2 | vdd |
| MSD | nfet_01v8, 1/1 um | 1 | st | nb2 | vss |
| MST | nfet_01v8, 1/1 um | 1 | pg | st | vss |

The four segments come to 21.4 kohm at tt, so the core carries 2.54 uA per branch at 27 C and M5 gives 10.09 uA into the 6/8 um diode on `itune`, which each tail mirrors one to one (the reference pair's 20 uA tail is two such units). Current that you drive into `itune` adds to it.

The amplifier is a five-transistor stage. M1 and M2 are the input pair, M6 and M7 its pfet mirror load, and M9 its tail. M8 copies two thirds of the core current into the stacked diodes M10 and M11, and M9 mirrors M10, so the amplifier carries a third of the core current on each side. M6 and M7 then run at the current density of M3 and M4, so the amplifier's output sits at its mirror's own voltage when `pg` is where the loop needs it, and the amplifier adds no offset of its own design. The sense is set by the pair: when `r` rises above `e1`, M1 takes more of the tail, M7 pulls `pg` up and the core current falls.

Every pfet is 4 um long. The loop's drains sit at the pnp emitters while M5's drain is the tail reference, 0.1 to 0.5 V apart and moving with temperature. A schematic trial with 2 um pfets, not kept in this repository, left the output's ratio from -40 to 125 C under the 1.66 target for that reason. At 4 um the copy gives back 1.3% of the core's rise (see "Supply and temperature").

## Why an amplifier holds the loop

Up to commit f8a4f21 the source was a self-biased loop: a pfet diode M3 fed an nfet M2 over the resistor, and a copy M4 fed an nfet diode M1 over the single pnp. M4's and M2's drains followed the supply and the temperature while their partners' were held by a gate, so the core current ran ahead of absolute temperature and moved with the supply. `make ptat-split` (`kritanh/study/ptat_split.py`, report in `doc/ptat_split.md`) shows how much each copy contributed. It replaces each suspect copy by an ideal one, alone and together, on the schematic and on the extracted cell, and takes each point at the end of a transient from a 10 us supply ramp. The figures below are from that study run on the schematic and the extracted `ptat` of commit f8a4f21 (`python -m kritanh.study.ptat_split --netlist schematic=... --netlist extracted=...` at commit 01efe58). The schematic and the extracted cell agree to within 0.01 points.

| case | output change from 1.62 to 1.98 V (tt / ss_cold / ss_hot_low) | output ratio from -40 to 125 C at tt (1.62 / 1.80 / 1.98 V) |
|---|---|---|
| as built | 14.5 / 26.5 / 9.6% | 2.154 / 2.008 / 1.903 |
| M4 an ideal copy of M3 | 8.5 / 13.1 / 5.9% | 1.868 / 1.813 / 1.764 |
| M2's drain held at M1's | 11.2 / 18.9 / 7.7% | 2.002 / 1.907 / 1.837 |
| M5's drain held at M3's | 9.6 / 19.2 / 5.9% | 2.150 / 2.027 / 1.942 |
| all three | 0.0 / 0.0 / 0.0% | 1.715 / 1.715 / 1.715 |

The ratio of absolute temperatures is 1.708. So M4's copy carried 38 to 51% of the supply change and 64 to 71% of the temperature excess, and M2's drain 19 to 29% and 34%. M5's drain carried 28 to 39% of the supply change but nothing of the temperature excess (its share is 1% at 1.62 V and -6 and -20% at 1.80 and 1.98 V). No single mend could meet either target, because two of the three mismatched drains sit inside the loop.

A cascode does not fit inside that loop at `ss_cold`, where M2 and M4 had 0.19 and 0.23 V, and a wider or low-threshold reference diode does not lower the tails' gate (the design review, M1 and M2). The amplifier-held loop removes the loop's mismatch by construction. M3 and M4 have their drains at `r` and `e1`, which the amplifier holds equal, and both drains move with the supply exactly as M5's does, so the copy's ratio keeps to first order. The price is the amplifier's offset, which adds to the 53.8 mV, and a third state to look for (see "Equilibria").

## Supply and temperature

The same split run on the amplifier-held source (`make ptat-split` at commit 445632b, `doc/ptat_split.md`) gives the output's change from 1.62 to 1.98 V and its ratio from -40 to 125 C with the kit resistor, which ngspice simulates without its temperature coefficient.

| corner | output at 1.62 V (uA) | change from 1.62 to 1.98 V, before | after |
|---|---|---|---|
| tt | 10.09 | 14.53% | 0.054% |
| ss_hot | 11.66 | 10.01% | 0.092% |
| ss_cold | 6.86 | 26.53% | 0.038% |
| ff_cold | 9.26 | 21.31% | 0.033% |
| ss_hot_low | 15.74 | 9.57% | 0.138% |

| supply at tt | core at -40 / 27 / 125 C (uA) | output at -40 / 27 / 125 C (uA) | output ratio, before | after |
|---|---|---|---|---|
| 1.62 V | 1.972 / 2.541 / 3.400 | 7.884 / 10.089 / 13.412 | 2.154 | 1.701 |
| 1.80 V | 1.973 / 2.541 / 3.401 | 7.886 / 10.092 / 13.421 | 2.008 | 1.702 |
| 1.98 V | 1.973 / 2.541 / 3.401 | 7.887 / 10.095 / 13.426 | 1.903 | 1.702 |

Both targets hold with margin. The tails copy this output through the 6/8 um mirror, whose devices do not see the supply, so they stay well within 5% over the supply at every corner, and the flat-resistor ratio lies within 1.66 to 1.76 at each supply. The core itself rises 1.724 times, 0.9% over absolute temperature, and the copy into the reference diode gives back 1.3% of that. In the split of the new source, M4 as an ideal copy changes nothing, because the amplifier already holds its drain at M3's. Holding M5's drain at M3's removes the 1.3% and most of the supply change that is left, and the ideal amplifier moves no figure by more than 0.03 points. The extracted doublet's tail in the drift testbench of the sign-off run rises from 7.833 uA at -40 C to 13.379 uA at 125 C, 1.708 times (before 7.080 to 14.260 uA, 2.014 times), and its Gm spread fell from 20.03% to 4.57%.

### Supply sensitivity by hand

`python -m kritanh.study.supply_hand --corner tt ss_hot ss_cold ff_cold ss_hot_low` (commit fa6ee9a) compares the output's supply sensitivity with an estimate from one operating point. The loop holds M3's current, so the gate voltage steps by gds3/gm3 for each volt of supply and M5 moves by gds5/I5 - gds3/I3. What the loop gain T0 leaves of M3's own step, (gds3/I3)/(1 + T0), adds to that. T0 is the amplifier's gm over its output conductance, times the resistor and M3's gm, because the pnps' emitter resistances cancel between the two branches. The same run measures the loop gain with Middlebrook's voltage and current injections at the amplifier's output.

| corner | sensitivity, run (%/V) | by hand (%/V) | loop gain by hand (dB) | loop gain at 10 Hz, run (dB) | crossover (MHz) | phase margin (degrees) |
|---|---|---|---|---|---|---|
| tt | 0.149 | 0.144 | 38.5 | 38.3 | 0.69 | 69.5 |
| ss_hot | 0.472 | 0.456 | 39.2 | 39.0 | 0.66 | 68.8 |
| ss_cold | 0.131 | 0.099 | 37.6 | 37.4 | 0.68 | 67.6 |
| ff_cold | 0.081 | 0.076 | 37.3 | 37.1 | 0.69 | 70.8 |
| ss_hot_low | 0.762 | 0.766 | 38.8 | 38.6 | 0.74 | 70.8 |

The estimate is within 5% at four corners. At `ss_cold` the two copy terms nearly cancel and the estimate falls 24% short. `tests/test_supply_hand.py` checks `ss_hot_low` within 20% and the loop gain within 3 dB, both tight enough to catch a factor of 2 or a swapped sign. The loop needs no compensation capacitor, because the mirror gate `pg` with its 20 pfet gates is the dominant pole.

## Headroom

`make headroom` (`doc/headroom.md`, at commit 445632b) reads the doublet's own source at `ss_hot_low` and `ss_cold`, at the nominal tail with the resistor's card coefficients and at twice it through `itune`. The before columns come from the same study run on the netlist of commit f8a4f21 (`python -m kritanh.study.headroom --netlist` with the `build/xschem/doublet.spice` of that commit).

| corner | tail | vdd | reference node | room for M5 (vdd less the reference node) | VSG of M3 | loop drains |
|---|---|---|---|---|---|---|
| `ss_hot_low` | twice nominal, 39.05 uA | 1.62 V | 1.371 V (before 1.348 V) | 0.249 V (before 0.272 V) | 0.528 V (before 0.406 V) | VSD of M3 and M4 1.085 V (before: VSD of M4 0.601 V, VDS of M2 0.703 V) |
| `ss_hot_low` | nominal, 19.61 uA | 1.62 V | 1.067 V | 0.553 V | 0.528 V | 1.085 V |
| `ss_cold` | nominal, 5.77 uA | 1.62 V | 0.811 V (before 0.783 V) | 0.809 V (before 0.837 V) | 0.712 V (before 0.636 V) | VSD of M3 and M4 0.805 V (before: VSD of M4 0.238 V, VDS of M2 0.197 V) |
| `ss_cold` | twice nominal, 11.54 uA | 1.62 V | 0.901 V | 0.719 V | 0.712 V | 0.805 V |

At twice the tail on `ss_hot_low`, M5 has 0.249 V against the model's vdsat of 0.171 V, so it stays in saturation with 78 mV to spare, where the self-biased source had 167 mV. The loop's drains have 0.8 V or more at every corner, against 0.19 V before. The tightest device is now the amplifier's tail M9, whose drain sits at V(e1) less the pair's gate-source voltage. At `ss_hot_low` that is 0.157 V, 4.6 UT at 125 C (`doc/headroom.md`, "PTAT output against supply"), where a device in weak inversion gives all but 1% of its saturated current. The pair has eight units a side to keep it there. With four units a side, in a run of the same study on a draft of this source, M9 had 0.129 V. The supply sweep finds the loop giving out at 0.82 to 1.02 V, 600 mV or more under 1.62 V at every corner (before 220 mV at `ss_cold`).

The doublet's tail MMA itself sits about 0.13 V into its linear region at twice nominal on `ss_hot_low` (vds 0.632 V against a model vdsat of 0.763 V), as it did before (0.633 against 0.746 V). Its drain is the pair's source, which the source does not set, and Gm per tail current there still holds within 1.54%.

ngspice simulates the kit's res_xhigh_po without its card's tc1 and tc2, so the dc, sig, noise and bias testbenches add the difference to `itune` from `benches/tc_makeup.sch`, estimated as 10 uA at tt and 27 C scaled with absolute temperature over the corner's sheet resistance. `make headroom` checks that estimate against plain resistors of the kit's 25 C value that carry tc1 and tc2 (`doc/headroom.md`). Those give a nominal tail of 15.15 uA at `ss_hot`, 19.61 uA at `ss_hot_low` and 5.77 uA at `ss_cold`, and the bias testbench with the make-up current 15.09, 19.55 and 5.79 uA, within 0.4%. With the self-biased source the make-up overestimated the hot tails by 1.6%.

## Start-up

The zero-current state also solves the loop, with the amplifier's bias off as well. While `nb2` is low, MPU pulls `st` up and MST pulls `pg` down, which turns on M3, M4 and the bias copy M8. Once current flows, `nb2` rises to two diode drops, about 1.0 to 1.2 V, MSD pulls `st` down, and MPU, whose gate is on `nb2`, turns off, so the start-up path draws almost nothing in operation.

The startup testbench (`benches/startup.sch`) ramps vdd from 0 in 10 us with `itune` carrying no current, and runs to 300 us with Gear's integration. Under the trapezoidal rule a stiff node of the amplifier rang at the testbench's 0.2 us step, which read as a 1.2% ripple at `ss_cold` that a 5 ns step does not show. Its post-processing (`kritanh/analysis/startup.py`) takes the final mean of each tail over the last 100 us, fails on a ripple over 1% there or on a final tail under half the corner's nominal, and times start-up from the end of the ramp to the last moment either tail is under 90% of its final mean.

| corner | tail, doublet (uA) | tail, reference pair (uA) | ripple over the last 100 us (%) | `startup_us` | current into `vdd` of one top (uA) |
|---|---|---|---|---|---|
| tt | 10.04 | 10.04 | 1.4e-7 | 0 | 18.47 |
| ss_hot | 11.63 | 11.63 | 1.0e-7 | 1.79 | 21.36 |
| ss_cold | 6.81 | 6.81 | 1.5e-7 | 0.29 | 12.50 |
| ff_cold | 9.21 | 9.21 | 1.3e-7 | 0 | 16.91 |
| ss_hot_low | 15.66 | 15.66 | 1.7e-7 | 1.86 | 28.80 |

At tt and `ff_cold` both tails hold 90% of their final current before the ramp ends. At the other corners the amplifier's loop takes up to 1.86 us more, against the row's 50 us.

The current into `vdd` is the PTAT source's own, because the tails draw their current through `outp` and `outn`. The doublet therefore draws the figure in the table plus its two tails, 18.47 + 2 x 10.04 = 38.6 uA at tt, against the budget of about 50 uA (the plan of record, "Budgets"). The source draws 6 uA more than the self-biased one did (12.43 uA at tt), because its core carries 2.5 uA per branch instead of 1.2 uA, and the amplifier with its bias diodes takes a further 3.4 uA.

Under mismatch the start-up holds as well. `make startup-mismatch` (commit 445632b) runs the startup testbench on 40 mismatch samples at tt with the settings that `signoff` gives ngspice. `startup_us` is at most 0.06 us in every sample, and the final tails range from 9.45 to 10.68 uA in the doublet (sigma 0.300 uA) and from 9.59 to 10.76 uA in the reference pair (sigma 0.283 uA).

## Mismatch

The amplifier's offset adds to the 53.8 mV, so it counts in the tail's spread. The amplifier-held loop is still less sensitive to mismatch than the self-biased one was, because an error e between M3 and M4 now moves the core by e / ln 8 rather than (1 + n) e / ln 8, and the pair of eight units a side gives a small offset. `python -m kritanh.study.spread` reads the tails and Gm of each sample from the post logs of a testbench's mismatch run. The after figures are from the dc testbench's 40 samples at tt in the sign-off run of commit 97cc1d0, and the before figures from the same testbench's samples in the sign-off run of commit 49b67a4.

| figure | sigma over mean, before | after | range after |
|---|---|---|---|
| tail sum, doublet | 5.34% | 2.43% | 19.32 to 21.17 uA |
| tail sum, reference pair | 4.63% | 3.16% | 19.21 to 21.91 uA |
| Gm at zero input, doublet | 5.19% | 2.55% | 170.8 to 187.2 uS |
| Gm at zero input, reference pair | 4.45% | 3.03% | 256.2 to 290.6 uS |

The startup testbench's samples give 2.96% (doublet) and 2.81% (reference pair) in `make startup-mismatch`, against 5.36% and 4.54% for the self-biased source in the same run on commit f8a4f21 (`signoff sim signoff/doublet.toml startup --corner tt --samples 40`). The study reads the same sigma from those samples as `signoff` prints for them, 0.300 and 0.283 uA. No row of the specification holds the absolute tail under mismatch, and Gm per tail current stays within 0.5%.

## Equilibria

`make ptat-loop` (`kritanh/study/ptat_loop.py`, report in `doc/ptat_loop.md`) finds every equilibrium of the loop. The mirror gate `pg` is forced by a voltage source and swept from the supply to ground in 1 mV steps. With `pg` forced, every other node follows in one way only: M3, M4 and M8 set their currents, the pnps and the resistor set `e1` and `r`, the bias diodes set the amplifier's tail, and the amplifier, with its output held, sets `od`. So every equilibrium of the whole loop is a zero of the current that the amplifier and MST drive into the forcing source, and it holds when that current falls as the gate rises. An amplifier-held loop can have a state of its own where the amplifier's bias or its input common mode collapses at low currents, which is why the sweep covers the whole range.

The figures below are from `make ptat-loop` at commit a816763 (`doc/ptat_loop.md`), which took 66 minutes on 8 cores.

- On the schematic of `ptat` alone the sweep finds one crossing at every corner, stable, at a loop current of 1.72 uA (`ss_cold`) to 4.00 uA (`ss_hot_low`), and the same crossing without the start-up device. No other crossing lies between the supply and ground. Below the crossing the amplifier pulls `pg` down at every loop current down to 1 nA, where V(r) - V(e1) is -45 to -72 mV, so the loop leaves any current above that by itself. Near the supply the amplifier's current is only the leakage of its devices, so the start-up device is what makes the start certain. Two hand figures check the sweep at tt. The crossing lies at 2.541 uA, against UT ln 8 over the 21.43 kohm of the segments, 2.509 uA (+1.25%). The amplifier's current is negative at half that current and positive at twice it.
- Inside the extracted `doublet` and `refpair`, in the run folders of the dc testbench at the five corners and in its 40 mismatch samples at tt, each top has one crossing, stable, with a tail sum of 19.2 to 21.9 uA in the samples. Released from 20 mV above and below it with the supply held, every top came back within 1% of its tail in 20 us.

No third state was found, in the schematic or in any of the 90 tops.

Until this source, the study released each kick with the dc testbench's supply ramp still in its deck, so each kick was in fact a restart from 0 V, and its trapezoidal integration rang at the 0.1 us step. A first run of the study on this source with that deck found the reference pair of samples 19 and 28 more than 1% off its tail after 20 us (22% in sample 19). The same deck with Gear's method settled by 10.6 us, and with the supply held it settles within 2 us.

### The states the earlier dc sweep found

Until commit 280a8da the dc testbench swept with a 1 Tohm shunt on every node and the sparse solver, and in mismatch samples 9, 19, 23, 38 and 40 of the self-biased source that sweep left one top at 0.1 uA or at about 195 uA. None of these states was a state of the circuit. In each of those five sweeps one res_xhigh_po segment carried 3.5 to 3.7 GV at some point. The kit's model of the resistor body scales its value by 1.1228 - 0.1228 sqrt(1 + (1.304 Efac V)^2), where V is the voltage across the body and Efac is about 0.20 for a 3.8 um segment, so a segment turns into a negative resistance above about 34 V, and a simulator that reaches that branch in a Newton iterate can settle there. `make ptat-loop` still repeats that sweep on every top (`doc/ptat_loop.md`). On the amplifier-held source it lands on such a state in one top of the 90, the reference pair of sample 26, with 3.9 GV on one segment, where the self-biased source gave five. The dc testbench has not used that sweep since commit 280a8da.

The amplifier-held loop made such iterates more likely. A sign-off run on a draft of this source voided 4 of 40 dc samples, one sig sample and the drift testbench on error lines from the resistor's body (for example "2.867e+217, 2 out of range for ^"), and one sig sample started its transient from a state with 1e14 V on a segment. Every testbench that runs the tops now starts each operating point with gmin stepping (`option noopiter`). The same three runs then converged without an error line, and so did every run of the sign-off of this page.

## Layout

Each top stacks three groups. The bottom group holds the pnp array (3 x 3, the single unit in the centre, on the kit's 6.44 um array pitch so that the collector rings abut), the resistor array with a dummy on each end and a row of dummies above and below, and three rows of about the pnp's height: the tail mirror on the bottom row, the amplifier's tail and bias diodes with half the input pair on the middle row, and the other half of the pair with MSD and MST on the top row. Each half of the pair stands in the order 2 1 2 1 1 2 1 2 (mirrored on the middle row), with a dummy at each end, so both rows are common-centroid. Substrate taps stand at the ends and in the middle of each half, because the routing channels of those rows put the ring more than 15 um from some diffusion (LU.2). The middle group is the pair in its own p+ guard ring, and the top group is the pfet row in one nwell inside an n+ ring on `vdd`. M3 and M4 each have three units placed about the centre of that row, within a sixth of a slot, the amplifier's loads M6 and M7 stand side by side between them, M5's twelve units lie symmetric about them, and M8's two units take the dummies' place at the ends, because their current only biases the amplifier. Every pnp base ring is contacted and wired to `vss`, because LVS treats a terminal fed only through a well as open.

| cell | bounding box (um) | area (um2) |
|---|---|---|
| `doublet` | 139.785 x 145.66 | 20361 |
| `refpair` | 138.585 x 144.06 | 19965 |
| `ptat` | 132.585 x 89.135 | 11818 |

The areas are the figures `doublet.area_um2`, `refpair.area_um2` and `ptat.area_um2` of the run of this page, and the doublet's box is its rows `width` and `height`. The boxes of `refpair` and `ptat` are those that `python -m kritanh.layout` prints for the same build. Before this source the doublet was 120.42 x 138.945 um (16732 um2). Each box includes an n+ implant (nsdm) along the bottom edge, which reaches 0.125 um below the lower edge of the cell's other layers.

## Primitives

The source is built from three primitives of the library, each signed off alone in `signoff/primitives.toml`. The results below are from `signoff run signoff/primitives.toml` on the cells of commit 445632b.

| primitive | test cell | row | result |
|---|---|---|---|
| `PnpArray` | `pnp_1x8` | `pnp_dvbe`, at most 1% | 0.019 to 0.229% (worst at ss_cold) |
| `ResistorArray` | `res_array` (four 2 um segments) | drc, lvs and pex only | clean |
| `CascodeMirrorP` | `mirror_p` (1:1:2, pfet_01v8 20/2 um units) | `mirror_p_ratio`, at most 1% | 0.088 to 0.175% (worst at ss_cold) |

The pnp testbench (`benches/tb_pnp.sch`) feeds 300 nA into each half of the array and compares its delta-VBE with two kit devices at 2.4 uA and 300 nA, a current at which the kit's own high-injection and recombination terms leave the two within 0.2% of each other. `tests/test_pnp_hand.py` checks the array's delta-VBE against UT ln 8 at -40, 27 and 125 C (within 1.3%, against a tolerance of 3%, while ln 7 and ln 9 lie 6% away).

The PTAT source does not use `CascodeMirrorP`, because its loop needs no cascode once the amplifier matches the drains, and M5 has no room for one at twice the tail on `ss_hot_low`.

## Not covered here

The resistor's body noise is not simulated, because the kit's res_xhigh_po carries no noise model for its behavioural body. With the card's coefficient on the resistor, Gm still spreads by far more than the 10% of the stretch row `gm_drift` from -40 to 125 C (`doc/drift.md`), because the resistor's -2.47e-3 per kelvin is left for a composite resistor of positive coefficient.

With the pnps in the tops, Magic's resistance extraction leaves the collector of some pnps on a node of its own, so `signoff/doublet.toml` keeps `parasitics = "c"` for every cell. The extracted netlists then carry no wire resistance, and `vos_mv` is zero to within 1e-7 mV, where the extraction with resistance gave 0.02 to 0.04 mV before the source was added (commit b481a43).
