# PTAT split test inputs

The four netlists are hand-written forms of both designs, with schematic names (`*_sch.spice`) and renumbered as an extraction names them (`*_ext.spice`). They are read by the recognition and editing tests.

`resistor_hand.csv` holds figures copied from one real run, `make ptat-split` at commit 5513bd6-dirty (the composite resistor of one res_xhigh_po segment and six res_high_po segments). Each row is the final sample of `build/study/ptat_split/schematic/as_built/RUN/ramp_1p80.txt`, the as-built schematic at tt and 1.80 V, for the runs `tt_m40`, `tt` and `tt_125`.

| column | meaning |
|---|---|
| `run`, `temp` | temperature run of the study and its temperature (C) |
| `out` | output current (A) |
| `core` | core current in `Vcore` at the top of the resistor (A) |
| `v(x1.r_core)`, `v(x1.e8)` | voltages at both ends of the resistor (V) |

The hand check compares these figures with the chain computed from the kit cards at tt. `kit_probe.sp` is the ngspice deck that confirmed the segment values on the same model header as the study, with 2.54 uA through each segment. `ngspice -b kit_probe.sp` printed the following values (ohm).

| temperature (C) | res_xhigh_po_0p69, l = 0.52 | res_high_po_0p35, l = 2.35 |
|---|---|---|
| -40 | 1632.806 | 3227.751 |
| 27 | 1637.605 | 3301.429 |
| 30 | 1637.317 | 3305.391 |
| 125 | 1605.915 | 3460.248 |

The res_high_po values equal the card's head of 717.56 ohm plus its body of 2587.83 ohm at 30 C with tc1 = 0.514e-3 and tc2 = 1.22e-6 about 30 C. The hand check holds the res_xhigh_po segment flat at its 27 C value. Note that ngspice does apply the temperature coefficient of the res_xhigh_po heads (tc1 = -4.3e-4, tc2 = -1.3e-5 about 25 C), which moves that segment by -1.6% from -40 to 125 C and lowers the chain's R(125)/R(-40) - 1 by about 2% of its value. The check's 5% band on that deviation allows for this and still rejects a res_high_po coefficient twice or half too large or of the wrong sign.
