# PTAT source

Each top (`doublet`, `refpair`) carries its own PTAT source, which sets the tail reference so that Gm = I/(2 n UT) holds over temperature to first order. The same source is signed off alone as the cell `ptat`. Every figure on this page comes from `signoff run signoff/doublet.toml` at commit 5513bd6 (the run of `make` there) unless its paragraph or table names another run.

## Circuit

Two pnp_05v5 groups in a 1:8 ratio develop delta-VBE = UT ln 8 (53.8 mV at 300 K) across a composite resistor of res_xhigh_po and res_high_po. Two equal pfet sources, M3 into the resistor and M4 into the single pnp, carry the core current. An amplifier compares the top of the resistor (`r`) with the emitter of the single unit (`e1`) and drives the pfets' common gate `pg` until the two are equal, so the core current is UT ln 8 over the resistor. M5 copies four times the core current into the tail reference diode.

| device | type and size | units | drain | gate | source |
|---|---|---|---|---|---|
| Q1 | pnp_05v5_W3p40L3p40 | 1 | (collector vss) | (base vss) | (emitter e1) |
| Q8 | pnp_05v5_W3p40L3p40 | 8 | (collector vss) | (base vss) | (emitter e8) |
| R1 to R3, R5 to R7 | res_high_po_0p35, L = 2.35 um | 6 in series | r to e8, with R4 in the middle | | |
| R4 | res_xhigh_po_0p69, L = 0.52 um | 1 | | | |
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
| MPU | pfet_01v8, 0.42/4 um | 1 | st | nb | vdd |
| MSD | nfet_01v8_lvt, 6/2 um | 2 | st | nb | vss |
| MST | nfet_01v8, 0.42/4 um | 1 | pg | st | vss |

The seven segments come to 21.44 kohm at tt and 27 C, so the core carries 2.54 uA per branch at 27 C and M5 gives 10.09 uA into the 6/8 um diode on `itune`, which each tail mirrors one to one (the reference pair's 20 uA tail is two such units). Current that you drive into `itune` adds to it.

The amplifier is a five-transistor stage. M1 and M2 are the input pair, M6 and M7 its pfet mirror load, and M9 its tail. M8 copies two thirds of the core current into the stacked diodes M10 and M11, and M9 mirrors M10, so the amplifier carries a third of the core current on each side. M6 and M7 then run at the current density of M3 and M4, so the amplifier's output sits at its mirror's own voltage when `pg` is where the loop needs it, and the amplifier adds no offset of its own design. The sense is set by the pair: when `r` rises above `e1`, M1 takes more of the tail, M7 pulls `pg` up and the core current falls.

Every pfet of the loop is 4 um long. The loop's drains sit at the pnp emitters while M5's drain is the tail reference, 0.1 to 0.5 V apart and moving with temperature. A schematic trial with 2 um pfets, not kept in this repository, left the output's ratio from -40 to 125 C under the 1.66 target for that reason. At 4 um the copy gives back 1.3% of the core's rise (see "Supply and temperature").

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

The same split run on the amplifier-held source (`make ptat-split` at commit d9dcf5b, `doc/ptat_split.md`) gives the output's change from 1.62 to 1.98 V and its ratio from -40 to 125 C. The before columns are those of the self-biased source in the run described above.

| corner | output at 1.62 V (uA) | change from 1.62 to 1.98 V, before | after |
|---|---|---|---|
| tt | 10.08 | 14.53% | 0.054% |
| ss_hot | 11.56 | 10.01% | 0.091% |
| ss_cold | 7.28 | 26.53% | 0.039% |
| ff_cold | 9.11 | 21.31% | 0.033% |
| ss_hot_low | 15.32 | 9.57% | 0.133% |

ngspice applies the coefficient of the resistor's res_high_po part, so the simulated resistor rises from 21.00 kohm at -40 C to 22.37 kohm at 125 C, 1.0652 times. The loop's target, a flat-resistor output within 3% of absolute temperature (1.66 to 1.76 times), is therefore judged on the output ratio times that resistor ratio, which is what the loop gives with a flat resistor, because the core carries delta-VBE over the resistor.

| supply at tt | core at -40 / 27 / 125 C (uA) | output at -40 / 27 / 125 C (uA) | output ratio | judged ratio, before | after |
|---|---|---|---|---|---|
| 1.62 V | 2.011 / 2.539 / 3.239 | 8.038 / 10.083 / 12.777 | 1.590 | 2.154 | 1.693 |
| 1.80 V | 2.012 / 2.539 / 3.239 | 8.040 / 10.086 / 12.785 | 1.590 | 2.008 | 1.694 |
| 1.98 V | 2.012 / 2.540 / 3.239 | 8.041 / 10.088 / 12.789 | 1.590 | 1.903 | 1.694 |

Both targets hold with margin. The tails copy this output through the 6/8 um mirror, whose devices do not see the supply, so they stay well within 5% over the supply at every corner, and the judged ratio lies within 1.66 to 1.76 at each supply. The core times the resistor ratio rises 1.715 times, 0.4% over absolute temperature, and the copy into the reference diode gives back 1.3% of that (the output over the core falls from 3.997 to 3.945). In the split, M4 as an ideal copy changes nothing, because the amplifier already holds its drain at M3's. Holding M5's drain at M3's removes the 1.3% and most of the supply change that is left, and the ideal amplifier moves no figure by more than 0.03 points. With four res_xhigh_po segments, which ngspice simulates flat, the same run at commit 445632b gave output ratios of 1.701 to 1.702. In the drift testbench of the sign-off run the extracted doublet's tail rises from 7.986 uA at -40 C to 12.749 uA at 125 C (1.596 times, with the res_high_po part's coefficient), and its Gm spreads by 2.83%. `make drift` puts the res_xhigh_po part's coefficient back (see "Resistor").

### Supply sensitivity by hand

`python -m kritanh.study.supply_hand --corner tt ss_hot ss_cold ff_cold ss_hot_low` (commit d9dcf5b) compares the output's supply sensitivity with an estimate from one operating point. The loop holds M3's current, so the gate voltage steps by gds3/gm3 for each volt of supply and M5 moves by gds5/I5 - gds3/I3. What the loop gain T0 leaves of M3's own step, (gds3/I3)/(1 + T0), adds to that. T0 is the amplifier's gm over its output conductance, times the resistor and M3's gm, because the pnps' emitter resistances cancel between the two branches. The same run measures the loop gain with Middlebrook's voltage and current injections at the amplifier's output.

| corner | sensitivity, run (%/V) | by hand (%/V) | loop gain by hand (dB) | loop gain at 10 Hz, run (dB) | crossover (MHz) | phase margin (degrees) |
|---|---|---|---|---|---|---|
| tt | 0.149 | 0.144 | 38.5 | 38.3 | 0.69 | 69.5 |
| ss_hot | 0.476 | 0.451 | 39.3 | 39.1 | 0.66 | 68.8 |
| ss_cold | 0.137 | 0.106 | 37.5 | 37.3 | 0.70 | 67.9 |
| ff_cold | 0.082 | 0.075 | 37.4 | 37.2 | 0.68 | 70.7 |
| ss_hot_low | 0.751 | 0.726 | 38.9 | 38.7 | 0.73 | 70.6 |

The estimate is within 9% at four corners. At `ss_cold` the two copy terms nearly cancel and the estimate falls 23% short. `tests/test_supply_hand.py` checks `ss_hot_low` within 20% and the loop gain within 3 dB, both tight enough to catch a factor of 2 or a swapped sign. The loop needs no compensation capacitor, because the mirror gate `pg` with its 20 pfet gates is the dominant pole.

## Resistor

The PTAT current is delta-VBE over the resistor, so the tails follow the resistor's temperature coefficient as well as absolute temperature. With four res_xhigh_po segments, whose body falls by 2.47e-3 per kelvin on the card, Gm spread by 44.7% from -40 to 125 C (`make drift` on the cells of commit 3093d0e), against the 10% of the stretch row `gm_drift`. The resistor is therefore a series composite. One res_xhigh_po_0p69 segment of L = 0.52 um (1.636 kohm at tt and 27 C) stands between three res_high_po_0p35 segments of L = 2.35 um on each side (3.301 kohm each), 21.44 kohm in all. The res_high_po body rises by 0.514e-3 per kelvin, and its heads carry no coefficient. res_xhigh_po thus carries 7.6% of the resistance, and of the delta-VBE, where the specification describes the source with res_xhigh_po alone.

ngspice applies the res_high_po body's coefficient and drops the res_xhigh_po body's, so a simulation sees only the first. `make drift` (`doc/drift.md`) puts the second back. It reruns the drift testbench of the extracted doublet at 1.62, 1.80 and 1.98 V with the res_xhigh_po segment replaced by a plain resistor of its kit value at 25 C that carries the card's tc1 and tc2, and the chain's R(T) is checked against both cards there (M4 of the design review).

The fraction was chosen by that run and not by the estimate of the plan of record. Each attempt below was a copy of the working tree with the two lengths changed, built with `make build`, run with `signoff sim signoff/doublet.toml drift --corner tt --at vdd=1.62,1.8,1.98`, and read with the drift study of commit 3093d0e at each supply. The total stayed within 0.05% of 21.44 kohm, so the tail at 27 C did not move. The as-built row is `make drift` at commit 5513bd6. The fraction is the res_xhigh_po segment's share of the chain at tt and 27 C, from the cards' equations.

| attempt | res_xhigh_po_0p69 | res_high_po_0p35 | fraction | `make drift` at 1.62 / 1.80 / 1.98 V (%) | signoff drift testbench (%) |
|---|---|---|---|---|---|
| 1 | L = 0.5 um | 6 x 2.36 um | 0.073 | 2.08 / 2.09 / 2.10 | 2.88 / 2.85 / 2.83 |
| 2 | L = 0.7 um | 6 x 2.255 um | 0.103 | see below / 2.65 / 2.67 | see below / 2.65 / 2.64 |
| 3 | L = 1.0 um | 6 x 2.095 um | 0.147 | 4.16 / 4.19 / 4.20 | 2.39 / 2.35 / 2.34 |
| as built | L = 0.52 um | 6 x 2.35 um | 0.076 | 2.14 / 2.15 / 2.16 | 2.86 / 2.83 / 2.81 |

With the composite, Gm bows over temperature: at 1.80 V it is 174.0, 177.8 and 175.4 uS at -40, 27 and 125 C in `make drift`. A larger fraction lowers the cold end and raises the hot one, and the two ends balance near a fraction of 0.07. That is below the 0.10 to 0.17 of the plan (the design review, M3), because the amplifier-held loop left a flat-resistor drift of 4.6% that bows rather than rises. Attempt 1 had the best figure, but Magic's generator draws a res_xhigh_po or res_high_po body 0.16 um shorter than its L, so the 0.5 um segment had a body of 0.34 um and broke P+poly.1a (0.35 um). The library now refuses a resistor under 0.52 um, and the built fraction of 0.076 is the smallest that it draws. The signoff testbench, which sees the res_xhigh_po segment flat, read 2.3 to 2.9% for every attempt, so it could not have chosen among them.

In attempt 2 the dc sweep at -40 C and 1.62 V settled with V(r) at -484 V and a tail sum of 194 uA, against 15.9 uA after the supply ramp, and the drift testbench's post-processing refused the run. The kit's res_xhigh_po body scales its value by 1.1228 - 0.1228 sqrt(1 + (1.304 Efac V)^2) (see "The states the earlier dc sweep found" below), and Efac grows as the segment gets shorter, about 1.28 at 0.52 um against 0.41 at 1.7 um, so the body turns negative above about 5.4 V across the segment instead of 17 V. No such state was seen in the sign-off run of the built resistor, in the 90 sweeps of `make ptat-loop` (see "Equilibria") or in attempts 1 and 3, but a short segment makes the artefact easier to reach.

The testbenches' make-up current (`benches/tc_makeup.sch`) now stands in for the res_xhigh_po part alone. It is 10 uA at tt and 27 C, scaled with absolute temperature over the composite as ngspice sees it at the corner, times the change that the res_xhigh_po card's coefficients make to the composite. `tests/test_tc_makeup.py` holds its part values to the layout's parts within 0.5%. At tt and 27 C the make-up is 0.04% of the tail, and at 125 C about 1.5%.

## Headroom

`make headroom` (`doc/headroom.md`, at commit d9dcf5b) reads the doublet's own source at `ss_hot_low` and `ss_cold`, at the nominal tail with the resistor's card coefficients and at twice it through `itune`. The before columns come from the same study run on the netlist of commit f8a4f21, the self-biased source with four res_xhigh_po segments, and the amplifier-held source with those segments (commit 445632b) is named where it differs (`python -m kritanh.study.headroom --netlist` with the `build/xschem/doublet.spice` of that commit).

| corner | tail | vdd | reference node | room for M5 (vdd less the reference node) | VSG of M3 | loop drains |
|---|---|---|---|---|---|---|
| `ss_hot_low` | twice nominal, 30.86 uA | 1.62 V | 1.244 V (before 1.348 V) | 0.376 V (before 0.272 V) | 0.503 V (before 0.406 V) | VSD of M3 and M4 1.093 V (before: VSD of M4 0.601 V, VDS of M2 0.703 V) |
| `ss_hot_low` | nominal, 15.46 uA | 1.62 V | 0.993 V | 0.627 V | 0.503 V | 1.093 V |
| `ss_cold` | nominal, 7.12 uA | 1.62 V | 0.835 V (before 0.783 V) | 0.785 V (before 0.837 V) | 0.724 V (before 0.636 V) | VSD of M3 and M4 0.801 V (before: VSD of M4 0.238 V, VDS of M2 0.197 V) |
| `ss_cold` | twice nominal, 14.24 uA | 1.62 V | 0.935 V | 0.685 V | 0.724 V | 0.801 V |

The composite resistor moves the silicon's tails toward their tt value: with the card's coefficients the nominal tail is 15.46 uA at `ss_hot_low` and 7.12 uA at `ss_cold`, where four res_xhigh_po segments gave 19.61 and 5.77 uA. At twice the tail on `ss_hot_low`, M5 has 0.376 V against the model's vdsat of 0.155 V, so it stays in saturation with 221 mV to spare, where the same loop with four res_xhigh_po segments had 78 mV and the self-biased source 167 mV. The loop's drains have 0.8 V or more at every corner, against 0.19 V before. The tightest device is now the amplifier's tail M9, whose drain sits at V(e1) less the pair's gate-source voltage. At `ss_hot_low` that is 0.157 V, 4.6 UT at 125 C (`doc/headroom.md`, "PTAT output against supply"), where a device in weak inversion gives all but 1% of its saturated current. The pair has eight units a side to keep it there. With four units a side, in a run of the same study on a draft of this source, M9 had 0.129 V. The supply sweep finds the loop giving out at 0.82 to 1.02 V, 600 mV or more under 1.62 V at every corner (before 220 mV at `ss_cold`).

The doublet's tail MMA itself sits about 0.02 V into its linear region at twice nominal on `ss_hot_low` (vds 0.642 V against a model vdsat of 0.663 V), where it sat 0.13 V in with four res_xhigh_po segments (0.632 against 0.763 V). Its drain is the pair's source, which the source does not set, and Gm per tail current there holds within 1.96%.

`make headroom` also checks the testbenches' make-up current (see "Resistor") against a plain resistor of the kit's 25 C value that carries the card's tc1 and tc2 in place of the res_xhigh_po segment (`doc/headroom.md`). That gives a nominal tail of 11.72 uA at `ss_hot`, 15.46 uA at `ss_hot_low` and 7.12 uA at `ss_cold`, and the bias testbench with the make-up current 11.72, 15.47 and 7.13 uA, within 0.1%. With four res_xhigh_po segments the two agreed within 0.4%, and with the self-biased source the make-up overestimated the hot tails by 1.6%.

## Start-up

The zero-current state also solves the loop, with the amplifier's bias off as well, so the source has a start-up that senses the loop's current. Two MSD units share the gate `nb` of the bias diode M10, so together they sink a copy of the current that M10 carries at that instant, about 2.8 times it (2.73 to 2.87 at tt, `ss_cold`, `ff_cold` and `ss_hot_low` in a deck of kit devices with 1.7 uA in the diode and 0.3 V on `st`). MPU, whose gate is also on `nb`, pulls `st` up against them. While the loop carries little current MPU wins, `st` rises and MST pulls `pg` down, which turns on M3, M4 and the bias copy M8. Once M10 carries its share of the loop current, MSD holds `st` within 12 mV of ground and MST is off. MPU is strongest at `ff_cold`, where it draws 1.10 uA in operation and the two MSD units could sink about four times that. A charge that a supply dip leaves on `nb` or `nb2` cannot hold the kick off, because it drains through M10 at the very current that MSD copies. MST is narrow and long (0.42/4 um) to keep the kick soft. With a 1/1 um MST one 0.2 us step of a simulated ramp put the short res_xhigh_po segment on the negative branch of the kit's body model ("Equilibria").

The startup testbench (`benches/startup.sch`) ramps vdd from 0 in 10 us with `itune` carrying no current. At 300 us vdd falls to 0 V in 1 us, stays there 5 us and ramps back in 10 us, and the run goes on to 616 us with Gear's integration. Under the trapezoidal rule a stiff node of the amplifier rang at the testbench's 0.2 us step, which read as a 1.2% ripple at `ss_cold` that a 5 ns step does not show. Its post-processing (`kritanh/analysis/startup.py`) takes each tail's mean over the 100 us before the dip and over the last 100 us. It fails on a ripple over 1% in either window, on a tail under half the corner's nominal, on a dip that does not take a tail under 10% of its mean, and on a return to a mean more than 1% from the one before the dip. It times the start from 0 V from the end of the first ramp, and the return from the end of the second, each to the last moment either tail is under 90% of its mean before the dip. The row `startup` therefore covers the return after a supply dip as well as the start from 0 V, and `startup_us` is the later of the two.

The figures below are from `signoff run signoff/doublet.toml` at commit bb95a60 (the run of `make` there, `SIGNOFF PASS doublet`).

| corner | tail, doublet (uA) | tail, reference pair (uA) | from 0 V (us) | after the dip (us) | `startup_us` | current into `vdd` of one top (uA) |
|---|---|---|---|---|---|---|
| tt | 10.04 | 10.04 | 0 | 0 | 0 | 19.01 |
| ss_hot | 11.53 | 11.53 | 0 | 0 | 0 | 21.50 |
| ss_cold | 7.22 | 7.22 | 0 | 0.56 | 0.56 | 13.29 |
| ff_cold | 9.05 | 9.05 | 0 | 0 | 0 | 17.73 |
| ss_hot_low | 15.25 | 15.25 | 0 | 0 | 0 | 28.33 |

Both tails hold 90% of their current before the first ramp ends at every corner, and before the return ramp ends at every corner but `ss_cold`, where they take 0.56 us more, against the row's 50 us. The ripple in either window is under 4e-7 %, and the tails come back within 2e-8 % of their current before the dip. With the composite resistor the hot tails are lower and the cold tails higher than with four res_xhigh_po segments (15.66 and 6.81 uA at `ss_hot_low` and `ss_cold` in the run of commit 97cc1d0), because ngspice applies the res_high_po part's coefficient.

At the crossing of ss, 1.62 V, -40 C and low passives the same testbench gives 0 us from 0 V and 0.41 us after the dip, and every crossing of `doc/crossings.md` holds the row (`make crossings` at commit 030db69, whose cells are those of bb95a60). Five mismatch samples at `ss_cold` (`signoff sim signoff/doublet.toml startup --corner ss_cold --samples 5` at commit bb95a60) return after 0.54 to 0.64 us.

The current into `vdd` is the PTAT source's own, because the tails draw their current through `outp` and `outn`. The doublet therefore draws the figure in the table plus its two tails, 19.01 + 2 x 10.04 = 39.1 uA at tt, against the budget of about 50 uA (the plan of record, "Budgets"). MPU stays on in operation and takes 0.55 uA of it at tt (1.10 uA at `ff_cold`). The source draws 6.6 uA more than the self-biased one did (12.43 uA at tt), because its core carries 2.5 uA per branch instead of 1.2 uA, the amplifier with its bias diodes takes a further 3.4 uA, and MPU the rest.

Under mismatch the start-up holds as well. `make startup-mismatch` (commit bb95a60) runs the startup testbench on 40 mismatch samples at tt with the settings that `signoff` gives ngspice. `startup_us` is 0 in every sample, from 0 V and after the dip, and the tails before the dip range from 9.57 to 10.79 uA in the doublet (sigma 0.269 uA) and from 9.53 to 10.94 uA in the reference pair (sigma 0.342 uA).

## Mismatch

The amplifier's offset adds to the 53.8 mV, so it counts in the tail's spread. The amplifier-held loop is still less sensitive to mismatch than the self-biased one was, because an error e between M3 and M4 now moves the core by e / ln 8 rather than (1 + n) e / ln 8, and the pair of eight units a side gives a small offset. `python -m kritanh.study.spread` reads the tails and Gm of each sample from the post logs of a testbench's mismatch run. The figures are from the dc testbench's 40 samples at tt in three sign-off runs: the self-biased source of commit 49b67a4, the amplifier-held source with four res_xhigh_po segments of commit 97cc1d0, and the composite resistor of commit 5513bd6.

| figure | sigma over mean, self-biased | amplifier-held | composite resistor | range, composite resistor |
|---|---|---|---|---|
| tail sum, doublet | 5.34% | 2.43% | 3.16% | 18.49 to 21.61 uA |
| tail sum, reference pair | 4.63% | 3.16% | 2.90% | 18.85 to 21.39 uA |
| Gm at zero input, doublet | 5.19% | 2.55% | 3.00% | 165.6 to 191.0 uS |
| Gm at zero input, reference pair | 4.45% | 3.03% | 2.80% | 251.5 to 284.1 uS |

The startup testbench's samples give 2.68% (doublet) and 3.37% (reference pair) in `make startup-mismatch` at commit bb95a60, against 3.14% and 2.75% at commit d9dcf5b, before the start-up was changed, 2.96% and 2.81% with four res_xhigh_po segments (commit 445632b) and 5.36% and 4.54% for the self-biased source (commit f8a4f21). The study reads the same sigma from those samples as `signoff` prints for them, 0.269 and 0.342 uA. Each top has its own mismatch draw, and a cell with other devices draws other values for the same seed, so the doublet and the reference pair move apart between runs by about as much as they differ, and the composite resistor leaves the spread at about 3%. The short res_high_po segments have the larger mismatch per segment, but six of them average it. No row of the specification holds the absolute tail under mismatch, and Gm per tail current stays within 0.5%.

## Equilibria

`make ptat-loop` (`kritanh/study/ptat_loop.py`, report in `doc/ptat_loop.md`) finds every equilibrium of the loop. The mirror gate `pg` is forced by a voltage source and swept from the supply to ground in 1 mV steps. With `pg` forced, every other node follows in one way only: M3, M4 and M8 set their currents, the pnps and the resistor set `e1` and `r`, the bias diodes set the amplifier's tail, and the amplifier, with its output held, sets `od`. So every equilibrium of the whole loop is a zero of the current that the amplifier and MST drive into the forcing source, and it holds when that current falls as the gate rises. An amplifier-held loop can have a state of its own where the amplifier's bias or its input common mode collapses at low currents, which is why the sweep covers the whole range.

The figures below are from the two commands of `make ptat-loop` on the cells of commit b71364a, which are those of 5513bd6, with the study run with `-j 5` (`doc/ptat_loop.md`, 46 minutes on 8 cores shared with other runs). The figures with four res_xhigh_po segments are from `make ptat-loop` at commit a816763, which took 66 minutes on 8 cores.

- On the schematic of `ptat` alone the sweep finds one crossing at every corner, stable, at a loop current of 1.82 uA (`ss_cold`) to 3.89 uA (`ss_hot_low`) (before 1.72 to 4.00 uA), and the same crossing without the start-up device. No other crossing lies between the supply and ground. Below the crossing the amplifier pulls `pg` down at every loop current down to 1 nA, where V(r) - V(e1) is -45 to -72 mV, so the loop leaves any current above that by itself. Near the supply the amplifier's current is only the leakage of its devices, so the start-up device is what makes the start certain. Two hand figures check the sweep at tt. The crossing lies at 2.539 uA, against UT ln 8 over the 21.45 kohm of the chain, 2.508 uA (+1.25%). The amplifier's current is negative at half that current and positive at twice it.
- Inside the extracted `doublet` and `refpair`, in the run folders of the dc testbench at the five corners and in its 40 mismatch samples at tt, each top has one crossing, stable, with a tail sum of 18.5 to 21.6 uA in the samples. Released from 20 mV above and below it with the supply held, every top came back within 1% of its tail in 20 us.

No third state was found, in the schematic or in any of the 90 tops.

The start-up of commit bb95a60 was searched the same way at the five corners, on the schematic of `ptat` alone and in both extracted tops of the dc testbench's five corner runs, without the mismatch samples (`signoff sim signoff/doublet.toml dc --samples 0` and `python -m kritanh.study.ptat_loop` with `-j 3` on the cells of bb95a60, 16 minutes on 8 cores shared with other runs). Each of the 5 schematics and 10 tops has one crossing, stable, at the same loop currents as above (1.82 to 3.89 uA) and tail sums of 14.3 to 30.9 uA, and the tt hand figures hold. `doc/ptat_loop.md` is still the report of the whole study at commit b71364a.

Until this source, the study released each kick with the dc testbench's supply ramp still in its deck, so each kick was in fact a restart from 0 V, and its trapezoidal integration rang at the 0.1 us step. A first run of the study on this source with that deck found the reference pair of samples 19 and 28 more than 1% off its tail after 20 us (22% in sample 19). The same deck with Gear's method settled by 10.6 us, and with the supply held it settles within 2 us.

### The states the earlier dc sweep found

Until commit 280a8da the dc testbench swept with a 1 Tohm shunt on every node and the sparse solver, and in mismatch samples 9, 19, 23, 38 and 40 of the self-biased source that sweep left one top at 0.1 uA or at about 195 uA. None of these states was a state of the circuit. In each of those five sweeps one res_xhigh_po segment carried 3.5 to 3.7 GV at some point. The kit's model of the resistor body scales its value by 1.1228 - 0.1228 sqrt(1 + (1.304 Efac V)^2), where V is the voltage across the body and Efac is about 0.20 for a 3.8 um segment, so a segment turns into a negative resistance above about 34 V, and a simulator that reaches that branch in a Newton iterate can settle there. `make ptat-loop` still repeats that sweep on every top (`doc/ptat_loop.md`). On the amplifier-held source with four res_xhigh_po segments it landed on such a state in one top of the 90, the reference pair of sample 26, with 3.9 GV on one segment, where the self-biased source gave five. With the composite resistor it lands on none: the largest voltage across the res_xhigh_po segment in any of the 90 sweeps is 5.4 mV, and the largest tail departure 0.30%. The 0.52 um segment turns negative above about 5.4 V ("Resistor"), so such a state is closer than it was, but none of these sweeps reached it. The dc testbench has not used that sweep since commit 280a8da.

The start-up's kick reached that branch as well. With an MST of 1/1 um, which pulls `pg` down hard as soon as `st` rises during the supply ramp, the start-up transient of the dc testbench's mismatch sample 30 at tt put about 100 V across the res_xhigh_po segment 6.4 us into the ramp and left the doublet at 1.06 uA of tail sum, and one 0.2 us step of the startup testbench's return at `ff_cold` left it at 87 uA per tail. The startup testbench's post refuses such a return, because its tails must come back within 1% of their current before the dip. With the MST of 0.42/4 um the same 45 dc runs, rerun on their cells with only MST changed, and the startup testbench at every corner settled in the designed state.

The amplifier-held loop made such iterates more likely. A sign-off run on a draft of this source voided 4 of 40 dc samples, one sig sample and the drift testbench on error lines from the resistor's body (for example "2.867e+217, 2 out of range for ^"), and one sig sample started its transient from a state with 1e14 V on a segment. Every testbench that runs the tops now starts each operating point with gmin stepping (`option noopiter`). The same three runs then converged without an error line, and so did every run of the sign-off of this page.

## Layout

Each top stacks three groups. The bottom group holds the pnp array (3 x 3, the single unit in the centre, on the kit's 6.44 um array pitch so that the collector rings abut), the resistor array with a dummy on each end and a row of dummies above and below, and three rows of about the pnp's height: the tail mirror on the bottom row, the amplifier's tail and bias diodes with half the input pair on the middle row, and the other half of the pair with MSD and MST on the top row. Each half of the pair stands in the order 2 1 2 1 1 2 1 2 (mirrored on the middle row), with a dummy at each end, so both rows are common-centroid. Substrate taps stand at the ends and in the middle of each half, because the routing channels of those rows put the ring more than 15 um from some diffusion (LU.2). The middle group is the pair in its own p+ guard ring, and the top group is the pfet row in one nwell inside an n+ ring on `vdd`. M3 and M4 each have three units placed about the centre of that row, within a sixth of a slot, the amplifier's loads M6 and M7 stand side by side between them, M5's twelve units lie symmetric about them, and M8's two units take the dummies' place at the ends, because their current only biases the amplifier. Every pnp base ring is contacted and wired to `vss`, because LVS treats a terminal fed only through a well as open.

| cell | bounding box (um) | area (um2) |
|---|---|---|
| `doublet` | 140.02 x 148.86 | 20843 |
| `refpair` | 138.82 x 147.26 | 20443 |
| `ptat` | 132.82 x 92.66 | 12307 |

The areas are the figures `doublet.area_um2`, `refpair.area_um2` and `ptat.area_um2` of `signoff run signoff/doublet.toml` at commit bb95a60, and the doublet's box is its rows `width` and `height`. The boxes of `refpair` and `ptat` are those that `python -m kritanh.layout` prints for the same build. MPU's length of 4 um (2 um before) widens the pfet row, which made each cell 0.235 um wider (the doublet was 139.785 x 148.86 um at commit 5513bd6). With four res_xhigh_po segments the doublet was 139.785 x 145.66 um (20361 um2), and with the self-biased source 120.42 x 138.945 um (16732 um2). The composite is 3.2 um taller, because its seven segments put two more joints on each routing channel of the resistor's rows. Each box includes an n+ implant (nsdm) along the bottom edge, which reaches 0.125 um below the lower edge of the cell's other layers.

## Primitives

The source is built from three primitives of the library, each signed off alone in `signoff/primitives.toml`. The results below are from `signoff run signoff/primitives.toml` at commit 5513bd6.

| primitive | test cell | row | result |
|---|---|---|---|
| `PnpArray` | `pnp_1x8` | `pnp_dvbe`, at most 1% | 0.019 to 0.229% (worst at ss_cold) |
| `ResistorArray` | `res_array` (four 2 um res_xhigh_po segments) and `res_composite` (two res_high_po_0p35 segments of 2.3 um on each side of one res_xhigh_po_0p69 of 0.7 um) | drc, lvs and pex only | clean |
| `CascodeMirrorP` | `mirror_p` (1:1:2, pfet_01v8 20/2 um units) | `mirror_p_ratio`, at most 1% | 0.088 to 0.175% (worst at ss_cold) |

The pnp testbench (`benches/tb_pnp.sch`) feeds 300 nA into each half of the array and compares its delta-VBE with two kit devices at 2.4 uA and 300 nA, a current at which the kit's own high-injection and recombination terms leave the two within 0.2% of each other. `tests/test_pnp_hand.py` checks the array's delta-VBE against UT ln 8 at -40, 27 and 125 C (within 1.3%, against a tolerance of 3%, while ln 7 and ln 9 lie 6% away).

The PTAT source does not use `CascodeMirrorP`, because its loop needs no cascode once the amplifier matches the drains, and M5 has no room for one at twice the tail on `ss_hot_low`.

## Not covered here

The res_xhigh_po segment's body noise is not simulated, because the kit's res_xhigh_po carries no noise model for its behavioural body. The res_high_po segments are plain resistors, which ngspice gives their thermal noise.

With the pnps in the tops, Magic's resistance extraction leaves the collector of some pnps on a node of its own, so `signoff/doublet.toml` keeps `parasitics = "c"` for every cell. The extracted netlists then carry no wire resistance, and `vos_mv` is zero to within 1e-7 mV, where the extraction with resistance gave 0.02 to 0.04 mV before the source was added (commit b481a43).
