# Doublet characterisation

The doublet and the reference pair are characterised on their extracted netlists by four testbenches, which `signoff run signoff/doublet.toml` runs at the four corners of the specification and at the project's own corner `ss_hot_low` (ss, 1.62 V, 125 C, low passives). Every figure on this page comes from that run at commit b481a43, unless its row names another run. You can repeat it with `make test`, or run one testbench while you work with `signoff sim signoff/doublet.toml BENCH --corner tt`.

## Testbenches

Each testbench drives both cells from one differential source at a 1.2 V common mode and holds their outputs at 1.2 V with voltage sources, whose currents are the outputs.

| testbench | method | prints |
|---|---|---|
| `dc` | `.dc` sweep of plus and minus 300 mV in 2 mV steps, differentiated, and the operating point of three single unit fingers at 0.5, 1 and 2 times their share of the tail | `gm_ratio`, `vos_mv`, `vos_signed_mv`, `range_1db_ratio`, `unit_slope_low`, `unit_slope`, `unit_slope_high` |
| `sig` | `.ac` at 100 kHz for Gm(0), then one transient per amplitude at 100 kHz, 2 settling periods and a record of 3 periods in 512 points, coherent FFT without a window | `hd3_dbc`, `p1db_ratio`, `p1db_dbv`, and `hd2_dbc` in mismatch runs |
| `noise` | `.noise` at 1 MHz of each cell, referred to the differential input, with the share of every device | `noise_excess_db`, `noise_nv` |
| `bias` | `itune` bisected until the doublet's tail is within 0.5% of 0.5, 0.71, 1, 1.41 and 2 times its nominal value, then Gm from a sweep of plus and minus 1 mV | `gm_tracking_pct` |

The three unit fingers of the dc testbench are kit devices outside both layouts, which `signoff` notes in its report.

The signature in CI uses 10 mV and seven amplitudes between 37.6 and 167.9 mV (-28.5 to -15.5 dBV, 2 to 2.5 dB apart), which bracket the 1-dB points of both cells at every corner. Interpolating in dB over such a step leaves an error of about 1.5% in each 1-dB amplitude (found by the post-processing tests on the tanh model), so `p1db_ratio` is good to about 3%. In mismatch runs the deck reads `MC_MM_SWITCH` through a resistor of value 1 + `MC_MM_SWITCH` and records only the 10 mV point. The deck measures its own distortion floor on a 10 kohm resistor across the input in every record, and the post-processing refuses a floor above -80 dBc.

The transient runs with `reltol=1e-5` and a largest step equal to the record's sample step. At tt, runs with a step half as long and `reltol` of 1e-4 to 1e-6 gave the doublet's HD3 at 10 mV within 0.25 dB of this setting.

The bias testbench bisects `itune` between -0.9 and 4 times the nominal tail in at most 24 steps. Its post-processing refuses a point that stopped at a bound of `itune`, a tail that is not within 1% of its target, and end points that are not within 2% of 0.5 and 2 times nominal, so a tail that runs out of headroom cannot shrink the span and pass.

ngspice has no noise analysis under KLU, so the noise deck switches to `option sparse` first.

## PTAT stand-in

Until the PTAT source is built, each testbench feeds `itune` of both cells from `benches/ptat_model.sch`, a behavioural current source that stands in for it. It gives 10 uA at tt and 27 C, scales with absolute temperature, divides by the res_xhigh_po sheet resistance of the corner, and applies the model card's tc1 and tc2, which ngspice drops from the kit resistor itself.

| corner | nominal tail | twice nominal |
|---|---|---|
| tt | 10.00 uA | 20.0 uA |
| ss_hot | 15.00 uA | 30.0 uA |
| ss_cold | 5.69 uA | 11.4 uA |
| ff_cold | 7.82 uA | 15.6 uA |
| ss_hot_low | 19.53 uA | 39.1 uA |

The nominal tail therefore spans 5.7 to 19.5 uA over the corners, and the bias testbench asks the tails for 2.8 to 39 uA.

## Results

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_low |
|---|---|---|---|---|---|---|
| `gm_ratio` | 0.55 to 0.75 | 0.6653 | 0.6654 | 0.6654 | 0.6653 | 0.6658 |
| `p1db_ratio` | at least 1.6 | 1.980 | 1.985 | 1.988 | 1.980 | 1.980 |
| `hd3_dbc` (doublet, 10 mV) | at most -60 dBc | -83.1 | -89.7 | -76.8 | -76.4 | -89.5 |
| `noise_excess_db` | at most 3 dB | 2.47 | 2.34 | 2.67 | 2.58 | 2.25 |
| `gm_tracking_pct` | at most 5% | 2.83 | 2.10 | 3.46 | 3.79 | 2.21 |
| `vos_mv` | at most 1 mV | 0.026 | 0.032 | 0.019 | 0.022 | 0.036 |
| doublet noise at 1 MHz | | 17.9 nV/rtHz | 19.4 | 18.5 | 15.8 | 17.1 |
| doublet 1-dB amplitude | | -19.4 dBV | -17.0 | -21.4 | -21.3 | -16.9 |
| reference HD3 at 10 mV | | -57.1 dBc | -61.8 | -53.1 | -53.4 | -62.0 |
| doublet HD3 at 50 mV | | -46.1 dBc | -53.9 | -39.6 | -39.9 | -54.0 |
| unit slope factor at 0.5, 1, 2 times | | 1.418, 1.452, 1.494 | 1.407, 1.438, 1.474 | 1.437, 1.478, 1.530 | 1.452, 1.497, 1.555 | 1.418, 1.451, 1.489 |
| bias span reached | | 4.003 | 3.991 | 4.002 | 4.006 | 3.994 |

Under mismatch (40 samples at tt) `hd2_dbc` was -76.5 dBc in the worst sample, and `offset_mismatch` was -1.09 to 0.95 mV at 3 sigma. Both are stretch rows and are met. The doublet measures 78.3 x 69.5 um.

## Tails

Each pair's tail is one nfet_01v8 of W/L = 6/8 um, and the two tails of the doublet and the two of the reference pair mirror a diode of the same size that takes `itune`. There is no cascode.

Row 4 and the hot corners pull the tail size in opposite directions. Each tail's own noise reaches the differential output through (A - 1)/(A + 1) = 0.58, while the tails' common noise and the noise of the diode and the reference cancel. The core alone costs 1.77 dB, so the tails may add at most 1.23 dB, about a quarter of the doublet's output noise power. A tail's channel noise grows with its gm, so the tail must run at a low gm/ID, which means a large saturation voltage at the smallest nominal tail (5.7 uA at `ss_cold`). The same device must carry 39 uA at `ss_hot_low` under pair sources that sit at about 0.63 V there, with carriers about 2.2 times slower than at -40 C. The saturation voltage therefore grows by about 3 times from the quietest case to the tightest one.

A cascode spends part of that 0.63 V on its own saturation voltage and needs a bias node above the mirror gate. The old tails (a 4/8 um mirror with a 4/1 um cascode and a res_xhigh_po bias resistor) needed a reference node at 2.3 to 2.4 V at twice the hot nominal, above the supply, and reached only 1.7 to 1.8 times nominal (`doc/tail_sweep.md`). A single long device has enough output resistance for the pairs. Its output conductance (0.23 uS at the nominal tail at tt in the schematic sweep) raises Gm through the pair's source node by less than 0.1%.

`doc/tail_sweep.md` compares the candidates on hand-written schematics with the same stand-in (`make tail-sweep`). Its Gm/I figures are open loop, with `itune` at the ratio times the nominal and not bisected.

| tail | noise excess at ss_cold | vdsat at twice nominal, ss_hot | vdsat at twice nominal, ss_hot_low |
|---|---|---|---|
| 4/8 um | 2.54 dB | 0.80 V | 0.93 V |
| 6/8 um | 2.70 dB | 0.64 V | 0.74 V |
| 8/8 um | 2.81 dB | 0.55 V | 0.63 V |
| 6/4 um | 3.19 dB | 0.44 V | 0.50 V |

The pair sources at twice nominal sit at 0.64 V at `ss_hot` and 0.63 V at `ss_hot_low`. The 6/8 um tail is at the edge of saturation at `ss_hot` and about 0.1 V into the linear region at `ss_hot_low`, where the bias testbench needs 7% more reference current than tail (41.4 uA for 38.7 uA) and row 5 still holds at 2.21%. It keeps 0.33 dB of the row-4 margin at `ss_cold`, where an 8/8 um tail would keep 0.19 dB in the schematic sweep. Row 4 is binding at every corner and the linear-region point is not measured by any row, so the 6/8 um tail was taken. Note that at twice nominal on `ss_hot_low` the reference node reaches 1.37 V, which leaves 0.25 V under the 1.62 V supply for the PTAT source's output.

## Unit finger

The unit is W/L = 40/0.5 um. Gm per tail current falls as the tail rises because the kit's slope factor of a unit finger rises with its current (1.418, 1.452 and 1.494 at 0.5, 1 and 2 times its share at tt, and 1.452 to 1.555 at `ff_cold`). The schematic sweep gave 3.73% at `ff_cold` for 40/0.5 um, 4.28% for 40/1 um and 3.60% for 80/1 um. The 80/1 um unit would double the core's area, and the 40/0.5 um unit shrinks it, so 40/0.5 um was taken. Its row 4, HD3 and `p1db_ratio` are within 0.1 dB, 0.7 dB and 0.01 of the 40/1 um unit's on the schematic, and its smaller area widens `offset_mismatch` to about 1.1 mV at 3 sigma, against 6 mV.

## Noise breakdown

The shares below are of the doublet's output noise power at 1 MHz, summed over the devices that share drain, gate and source nets in the extracted layout.

| devices | tt | ss_cold |
|---|---|---|
| narrow sides (MA2 and MB1, 4 units each) | 65.5% | 62.8% |
| wide sides (MA1 and MB2, 15 units each) | 17.6% | 17.0% |
| tails (MMA and MMB) | 14.9% | 18.8% |
| input wiring | 1.9% | 1.4% |

Each narrow side's noise reaches the output through 3.75/4.75 of the pair's current and each wide side's through 1/4.75, so the narrow sides hold about four times the wide sides' share. Flicker noise is 7.2% of the total at tt, 4.2% of it from the narrow sides and 1.8% from the tails.

## Model comparison

`python -m kritanh.analysis.model_check` takes n from the unit finger at tt and compares the sum-of-tanh model with the extracted cells. `make test` runs it after `signoff`, and it fails when a figure is outside its tolerance.

| figure | simulated | model | difference | tolerance |
|---|---|---|---|---|
| `gm_ratio` | 0.66528 | 0.66482 | +0.07% | 2% |
| `range_1db_ratio` | 2.211 | 2.286 | -3.3% | 10% |
| reference HD3 at 10 mV | -57.10 dBc | -56.65 dBc | -0.46 dB | 3 dB |
| doublet HD3 at 50 mV | -46.11 dBc | -47.45 dBc | +1.34 dB | 3 dB |
| Gm per tail current, by hand 4A/(1+A)^2 / (n UT) | 17.712 uS/uA | 17.706 uS/uA | +0.04% | 2% |
| doublet HD3 at 10 mV | -83.08 dBc | -125.5 dBc | recorded only | |

With a constant n the doublet's cubic term nearly cancels at 10 mV, so the model gives a notch. The model with n rising by 0.0548 per e-fold of current, as the three unit fingers measured at tt, gives -85.9 dBc at 10 mV, within 2.8 dB of the extracted doublet, and moves the 50 mV and reference figures closer too (-46.7 and -57.15 dBc). The residual at 10 mV is therefore the kit's slope factor changing with current. It is worst at the cold corners, where the unit's slope factor changes fastest (1.437 to 1.530 at `ss_cold`).

## Checks by hand

| figure | check | result |
|---|---|---|
| `noise_excess_db` | the same post-processing on a deck with noiseless ideal tails must give the core's (1 + A)/(2 sqrt(A)), 1.773 dB (`tests/test_noise_hand.py`) | 1.774 dB |
| `gm_tracking_pct` | Gm per tail current at the nominal point against 4A/(1+A)^2 / (n UT) with the measured n (the model check) | 17.712 against 17.706 uS/uA |
| `hd3_dbc`, `p1db_ratio` | the reference pair's HD3 at 10 mV and the doublet's at 50 mV against the tanh model (the model check); the post's 1-dB interpolation against a fine solution of the same model (`tests/test_sig_post.py`) | within 1.4 dB; 0.13% |

## Not run here

The long forms of the testbenches (finer dc steps, more amplitudes) are not built yet, and come with the datasheet. The extracted runs cover only the corners named above. The tail drain voltages are logged by the noise and bias testbenches, but the tail saturation voltage comes from the schematic sweep only, because `signoff` renumbers the extracted devices.
