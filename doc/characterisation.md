# Doublet characterisation

The doublet and the reference pair are characterised on their extracted netlists by five testbenches, which `signoff run signoff/doublet.toml` runs at the four corners of the specification and at the project's own corner `ss_hot_low` (ss, 1.62 V, 125 C, low passives). Each top carries its own PTAT source (see "PTAT source"). Every figure on this page comes from that run at commit bb95a60, unless its row or sentence names another run. You can repeat it with `make test`, or run one testbench while you work with `signoff sim signoff/doublet.toml BENCH --corner tt`.

## Testbenches

Each testbench drives both cells from one differential source at a 1.2 V common mode and holds their outputs at 1.2 V with voltage sources, whose currents are the outputs.

| testbench | method | prints |
|---|---|---|
| `dc` | `.dc` sweep of plus and minus 300 mV in 2 mV steps, differentiated, the operating point of three single unit fingers at 0.5, 1 and 2 times their share of the tail, and a transient of both tops after a 10 us supply ramp | `gm_ratio`, `vos_mv`, `vos_signed_mv`, `range_1db_ratio`, `unit_slope_low`, `unit_slope`, `unit_slope_high`, and each cell's tail sum (`tail_dbl_ua`, `tail_ref_ua`) with its departures |
| `sig` | `.ac` at 100 kHz for Gm(0), then one transient per amplitude at 100 kHz, 2 settling periods and a record of 3 periods in 512 points, coherent FFT without a window | `hd3_dbc`, `p1db_ratio`, `p1db_dbv`, and `hd2_dbc` in mismatch runs |
| `noise` | `.noise` at 1 MHz of each cell, referred to the differential input, with the share of every device | `noise_excess_db`, `noise_nv` |
| `bias` | `itune` bisected until the doublet's tail is within 0.5% of 0.5, 0.71, 1, 1.41 and 2 times its nominal value, then Gm from a sweep of plus and minus 1 mV | `gm_tracking_pct` |
| `startup` | vdd ramped from 0 in 10 us, then at 300 us a fall to 0 V in 1 us, 5 us at 0 V and a 10 us ramp back, transient to 616 us, both tops on their own PTAT sources | `startup_us`, the later of the start from 0 V and the return |

The three unit fingers of the dc testbench are kit devices outside both layouts, which `signoff` notes in its report.

The signature in CI uses 10 mV and seven amplitudes between 37.6 and 167.9 mV (-28.5 to -15.5 dBV, 2 to 2.5 dB apart), which bracket the 1-dB points of both cells at every corner. Interpolating in dB over such a step leaves an error of about 1.5% in each 1-dB amplitude (found by the post-processing tests on the tanh model), so `p1db_ratio` is good to about 3%. In mismatch runs the deck reads `MC_MM_SWITCH` through a resistor of value 1 + `MC_MM_SWITCH` and records only the 10 mV point. The deck measures its own distortion floor on a 10 kohm resistor across the input in every record, and the post-processing refuses a floor above -80 dBc.

The transient runs with `reltol=1e-5` and a largest step equal to the record's sample step. At tt on the cells of commit c30ea0c, copies of the sig deck with the largest step halved, with `reltol` of 1e-4, with `reltol` of 1e-6, and with both the halved step and 1e-6 gave the doublet's HD3 at 10 mV within 0.001 dB of this setting (-83.171 dBc), and `p1db_ratio` within 0.0001. Each copy was run with `signoff sim` at tt from a configuration that names it in place of `build/benches/sig.spice`.

The bias testbench bisects `itune` between -0.9 and 4 times the nominal tail in at most 24 steps. Its post-processing refuses a point that stopped at a bound of `itune`, a tail that is not within 1% of its target, and end points that are not within 2% of 0.5 and 2 times nominal, so a tail that runs out of headroom cannot shrink the span and pass.

ngspice has no noise analysis under KLU, so the noise deck switches to `option sparse` first. The dc deck runs on the sparse solver too, without a node shunt, and so does the startup deck, because at the crossing of ss, -40 C and low passives a Newton iterate of its first operating point overflowed inside the res_xhigh_po model under KLU ("Corner crossings"). The kit's res_xhigh_po body turns into a negative resistance above about 34 V across one segment, and a Newton iterate can reach that branch. Until commit 280a8da the dc deck shunted every node with 1 Tohm (`option rshunt`), and under mismatch 5 samples of 40 then settled on states in which one segment of a PTAT resistor carried about 3.6 GV and a top carried 0.1 or about 195 uA (`make ptat-loop` at commit f1d7a3b, which repeats that sweep). With KLU and no shunt the model overflowed in one sample of 40. Since the PTAT loop is held by an amplifier, every testbench that runs the tops starts each operating point with gmin stepping (`option noopiter`), because a plain Newton start swung the loop until a segment's body overflowed in 4 of 40 dc samples of a draft. The settling transients of the dc, drift, ranges and startup decks use Gear's integration, because the trapezoidal rule rang at their 0.2 us step on a stiff node of the amplifier. "PTAT source", sections "Equilibria" and "Start-up", gives the cause and the runs.

The dc deck therefore holds its sweep to the state the circuit starts into. After the sweep it runs both tops for 40 us from a 10 us supply ramp, and its post-processing refuses the run when either cell's tail sum (the sum of its two output currents) departs by more than 1% from its zero-input value anywhere in the sweep, or when the zero-input sum departs by more than 1% from the sum at the end of the transient. A refused sample is a failed run and gives no value. The transient runs after the sweep, because a `.dc` that follows a transient in the same deck can start from the transient's state and land elsewhere.

## Tail current

The PTAT source of each top sets its tails, 10 uA each at tt and 27 C. Its resistor is one res_xhigh_po segment in series with six res_high_po segments ("PTAT source", section "Resistor"). ngspice applies the temperature coefficient of the res_high_po body and drops that of the res_xhigh_po body, so the dc, sig, noise and bias testbenches add to `itune` the current that the res_xhigh_po card's tc1 and tc2 would add (`benches/tc_makeup.sch`). That make-up current is 0.04% of the tail at tt and 27 C. The nominal tails below are those the bias testbench measured with it. `make headroom` at commit b71364a, whose cells differ from those of bb95a60 only in the start-up devices, checks the make-up against plain resistors that carry the card's coefficients ("Tail headroom with the resistor's temperature coefficient"). The plain resistors give a nominal tail of 11.72 uA at `ss_hot`, 15.46 uA at `ss_hot_low` and 7.12 uA at `ss_cold`, and the bias testbench with the make-up gives 11.72, 15.47 and 7.13 uA.

The table gives `nominal_tail` and the target at ratio 2 from each corner's `bias.txt` in `signoff run signoff/doublet.toml` at commit bb95a60.

| corner | nominal tail | twice nominal |
|---|---|---|
| tt | 10.04 uA | 20.1 uA |
| ss_hot | 11.72 uA | 23.4 uA |
| ss_cold | 7.13 uA | 14.3 uA |
| ff_cold | 8.94 uA | 17.9 uA |
| ss_hot_low | 15.47 uA | 30.9 uA |

The nominal tail therefore spans 7.1 to 15.5 uA over the corners, and the bias testbench asks the tails for 3.6 to 30.9 uA.

## Results

The rows are those of `spec/values.csv` in `signoff run signoff/doublet.toml` at commit bb95a60. The other figures come from the post logs of the same run, and the unit slope factors from the dc testbench's ngspice log.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_low |
|---|---|---|---|---|---|---|
| `gm_ratio` | 0.55 to 0.75 | 0.6652 | 0.6652 | 0.6653 | 0.6653 | 0.6654 |
| `p1db_ratio` | at least 1.6 | 1.981 | 1.990 | 1.982 | 1.977 | 1.985 |
| `hd3_dbc` (doublet, 10 mV) | at most -60 dBc | -83.2 | -90.0 | -76.6 | -76.3 | -89.8 |
| `noise_excess_db` | at most 3 dB | 2.49 | 2.45 | 2.61 | 2.55 | 2.35 |
| `gm_tracking_pct` | at most 5% | 2.81 | 2.17 | 3.68 | 3.90 | 2.12 |
| `vos_mv` | at most 1 mV | 2.1e-13 | 2.1e-9 | 1.2e-8 | 5.7e-10 | 2.1e-13 |
| `startup_us` | at most 50 us | 0 | 0 | 0.56 | 0 | 0 |
| doublet noise at 1 MHz | | 17.6 nV/rtHz | 21.7 | 16.4 | 14.6 | 18.9 |
| doublet 1-dB amplitude | | -19.4 dBV | -17.1 | -21.3 | -21.3 | -17.0 |
| reference HD3 at 10 mV | | -57.1 dBc | -61.6 | -53.3 | -53.5 | -61.8 |
| doublet HD3 at 50 mV | | -46.1 dBc | -53.7 | -39.9 | -40.1 | -53.9 |
| unit slope factor at 0.5, 1, 2 times | | 1.418, 1.452, 1.494 | 1.407, 1.438, 1.474 | 1.437, 1.478, 1.530 | 1.452, 1.497, 1.555 | 1.418, 1.451, 1.489 |
| bias span reached | | 3.991 | 3.995 | 3.987 | 3.997 | 4.021 |

Under mismatch (40 samples at tt) `hd2_dbc` was -74.6 dBc in the worst sample, and `offset_mismatch` was -1.06 to 1.19 mV at 3 sigma. The drift testbench, which the run starts at tt only, gave `gm_drift` of 2.83% from -40 to 125 C with the res_xhigh_po segment's coefficient left out ("Gm drift over temperature" puts it back). All three are stretch rows and are met.

The doublet, with its PTAT source, measures 140.02 x 148.86 um and 20843 um2 in the rows `width` and `height` and the figure `doublet.area_um2`, which `signoff` takes from the bounding box of the GDS. Its LEF abstract (`views/doublet.lef`) is 140.02 x 148.735 um. It is as wide as the GDS, because the nwell of the pfet row sets the cell's left edge, and 0.125 um lower, because the abstract starts at the outer edge of the p-type taps along the bottom edge, and their p+ implant (psdm) reaches 0.125 um beyond it.

`signoff/doublet.toml` extracts capacitance only (`parasitics = "c"`), because Magic's resistance extraction leaves the collector of some pnps of the PTAT array on a node of its own. The extracted netlists therefore carry no wire resistance, and `vos_mv` is zero to within 1e-7 mV, where the extraction with resistance gave 0.019 to 0.036 mV at commit b481a43, before the PTAT source was added. The row can still see an offset that the devices themselves make, such as a mirrored pair.

## Tails

Each pair's tail is one nfet_01v8 of W/L = 6/8 um, and the two tails of the doublet and the two of the reference pair mirror a diode of the same size that takes `itune`. There is no cascode.

Row 4 and the hot corners pull the tail size in opposite directions. Each tail's own noise reaches the differential output through (A - 1)/(A + 1) = 0.58, while the tails' common noise and the noise of the diode and the reference cancel. The core alone costs (1 + A)/(2 sqrt(A)), 1.77 dB (`tests/test_noise_hand.py`), so under the 3 dB limit the tails may add at most 1.23 dB, which is 25% of the doublet's output noise power. A tail's channel noise grows with its gm, so the tail must run at a low gm/ID, which means a large saturation voltage at the smallest nominal tail (7.13 uA at `ss_cold` in the bias testbench). The same device must carry twice the nominal tail at `ss_hot_low`, 30.9 uA in the bias testbench, under pair sources that sit at 0.642 V there (`make headroom` at commit b71364a, "Tail headroom with the resistor's temperature coefficient"), with carriers about 2.2 times slower than at -40 C, a hand estimate from the usual T^-1.5 law of the mobility. In the schematic sweep the 6/8 um tail's vdsat at twice nominal is 0.243 V at `ss_cold` and 0.737 V at `ss_hot_low`, 3.0 times as much. With the composite resistor `make headroom` gives 0.272 V and 0.663 V for the same two points.

A cascode spends part of that 0.64 V on its own saturation voltage and needs a bias node above the mirror gate. The old tails (a 4/8 um mirror with a 4/1 um cascode and a res_xhigh_po bias resistor) needed a reference node at 2.3 to 2.4 V at twice the hot nominal, above the supply, and reached only 1.7 to 1.8 times nominal ("Tail and unit sizing sweep"). A single long device has enough output resistance for the pairs. Its output conductance is 0.23 uS at 10 uA and 0.62 V at tt (the kit's 6/8 um device alone, in `tests/test_ranges_hand.py`), against about 270 uS of gm that the 19 unit fingers of a pair present at its source node, so it moves Gm by less than 0.1% by hand.

"Tail and unit sizing sweep" compares the candidates on hand-written schematics with a behavioural stand-in for the PTAT source (`benches/ptat_model.sch`, 10 uA at tt and 27 C with the card's tc1 and tc2), which fed the testbenches before the source was built (`make tail-sweep`). Its Gm/I figures are open loop, with `itune` at the ratio times the nominal and not bisected.

| tail | noise excess at ss_cold | vdsat at twice nominal, ss_hot | vdsat at twice nominal, ss_hot_low |
|---|---|---|---|
| 4/8 um | 2.54 dB | 0.80 V | 0.93 V |
| 6/8 um | 2.70 dB | 0.64 V | 0.74 V |
| 8/8 um | 2.81 dB | 0.55 V | 0.63 V |
| 6/4 um | 3.19 dB | 0.44 V | 0.50 V |

The sweep's tail reference is 15.00 uA at `ss_hot` and 19.53 uA at `ss_hot_low`, where the PTAT source with the composite resistor gives 11.72 and 15.46 uA (`make headroom` at commit b71364a), so the sweep takes its hot vdsat figures at more current than the tail now carries. In `make headroom` the pair sources at twice nominal sit at 0.654 V at `ss_hot` and 0.642 V at `ss_hot_low`, against a vdsat of 0.572 and 0.663 V. The 6/8 um tail is therefore in saturation at `ss_hot` and just inside the linear region at `ss_hot_low`, where row 5 still holds at 2.12% (Results). On the extracted cells the doublet's noise excess at `ss_cold` is 2.61 dB, so the 6/8 um tail keeps 0.39 dB of the row-4 margin there (the limit less the Results figure). The schematic sweep gives 2.70 dB for the same tail, 0.30 dB of margin, on a different circuit: its doublet is a hand-written schematic without wiring capacitance, and its tail reference is an ideal current source of 5.69 uA at `ss_cold`, where the PTAT source with the make-up current sets 7.13 uA. In the same sweep an 8/8 um tail keeps 0.19 dB, 0.11 dB less than the 6/8 um tail. Row 4 is binding at every corner and the linear-region point is not measured by any row, so the 6/8 um tail was taken. At twice nominal on `ss_hot_low` the reference node reaches 1.244 V, which leaves 0.376 V across the PTAT source's output device (`make headroom` at commit b71364a).

## Unit finger

The unit is W/L = 40/0.5 um. Gm per tail current falls as the tail rises because the kit's slope factor of a unit finger rises with its current (1.418, 1.452 and 1.494 at 0.5, 1 and 2 times its share at tt, and 1.452 to 1.555 at `ff_cold`). The schematic sweep gave 3.73% at `ff_cold` for 40/0.5 um, 4.28% for 40/1 um and 3.60% for 80/1 um. The 80/1 um unit would double the core's area, and the 40/0.5 um unit shrinks it, so 40/0.5 um was taken. Its row 4 is within 0.02 dB of the 40/1 um unit's in the same sweep. Its HD3 at 10 mV is within 1.0 dB of the 40/1 um unit's (worst at `ss_cold`, -77.40 against -76.43 dBc) and its `p1db_ratio` within 0.013, from `signoff sim signoff/doublet.toml sig --schematic --samples 0` at commit c30ea0c and the same run on a copy of the schematic netlists with every 40/0.5 um unit set to L = 1 um. Its smaller area widens `offset_mismatch` to 1.19 mV at 3 sigma in `signoff run signoff/doublet.toml` at commit bb95a60, against the limit of 6 mV.

## Noise breakdown

The shares below are of the doublet's output noise power at 1 MHz in the noise testbench of `signoff run signoff/doublet.toml` at commit bb95a60. Its post log groups the devices that share drain, gate and source nets in the extracted layout, and each row is the sum of the two groups it names, added here from the printed shares.

| devices | tt | ss_cold |
|---|---|---|
| narrow sides (MA2 and MB1, 4 units each) | 66.8% | 64.9% |
| wide sides (MA1 and MB2, 15 units each) | 18.0% | 17.5% |
| tails (MMA and MMB) | 15.2% | 17.6% |
| PTAT source and tail reference | under 0.01% | under 0.01% |

The PTAT source's noise reaches both tails of a cell together, and cancels at the differential output like the reference diode's. Each narrow side's noise reaches the output through 3.75/4.75 of the pair's current and each wide side's through 1/4.75, so the narrow sides hold about four times the wide sides' share. The input wiring no longer shows, because the extraction carries no wire resistance.

## Model comparison

`python -m kritanh.analysis.model_check` takes n from the unit finger at tt and compares the sum-of-tanh model with the extracted cells. `make test` runs it after `signoff`, and it fails when a figure is outside its tolerance. The table is its output on `signoff run signoff/doublet.toml` at commit bb95a60, from the log of `make` at that commit, which gives n = 1.4517.

| figure | simulated | model | difference | tolerance |
|---|---|---|---|---|
| `gm_ratio` | 0.66521 | 0.66482 | +0.06% | 2% |
| `range_1db_ratio` | 2.212 | 2.286 | -3.2% | 10% |
| reference HD3 at 10 mV | -57.10 dBc | -56.65 dBc | -0.46 dB | 3 dB |
| doublet HD3 at 50 mV | -46.14 dBc | -47.45 dBc | +1.31 dB | 3 dB |
| Gm per tail current, by hand 4A/(1+A)^2 / (n UT) | 17.709 uS/uA | 17.706 uS/uA | +0.02% | 2% |
| doublet HD3 at 10 mV | -83.175 dBc | -125.5 dBc | recorded only | |

With a constant n the doublet's cubic term nearly cancels at 10 mV, so the model gives a notch. The model with n rising by 0.0548 per e-fold of current, as the three unit fingers measured at tt, gives -85.9 dBc at 10 mV, within 2.7 dB of the extracted doublet, and moves the 50 mV and reference figures closer too (-46.7 and -57.15 dBc). The residual at 10 mV is therefore the kit's slope factor changing with current. It is worst at the cold corners, where the unit's slope factor changes fastest (1.452 to 1.555 at `ff_cold` and 1.437 to 1.530 at `ss_cold`).

## Checks by hand

| figure | check | result |
|---|---|---|
| `noise_excess_db` | the same post-processing on a deck with noiseless ideal tails must give the core's (1 + A)/(2 sqrt(A)), 1.773 dB (`tests/test_noise_hand.py`) | 1.774 dB |
| `gm_tracking_pct` | Gm per tail current at the nominal point against 4A/(1+A)^2 / (n UT) with the measured n (the model check) | 17.709 against 17.706 uS/uA |
| `hd3_dbc`, `p1db_ratio` | the reference pair's HD3 at 10 mV and the doublet's at 50 mV against the tanh model (the model check); the post's 1-dB interpolation against a fine solution of the same model (`tests/test_sig_post.py`) | within 1.311 dB; 0.13% |

## Not run here

The long forms of the dc, sig and noise testbenches (0.5 mV dc steps, 32 amplitudes from the tutorial's -50 dBV test level, the noise density from 1 kHz to 100 MHz) are not part of the run on this page. `make long` runs them for the datasheet ("Doublet datasheet"), which gives their figures beside the short forms'. The extracted runs cover only the corners named above. The tail drain voltages are logged by the noise and bias testbenches, but the tail saturation voltage comes only from runs on schematic netlists (`make tail-sweep` and `make headroom`), because `signoff` renumbers the extracted devices.
