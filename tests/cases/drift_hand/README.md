# Drift hand check inputs

Each folder holds the figures at 1.8 V of one run of the drift study. `composite` comes from `make drift` on the cells of commit b71364a, and `xhigh` from `python -m kritanh.study.drift_tc` with `--out` and `--report` in a scratch folder under `build/study/`, on the cells of commit 3093d0e.

| folder | cell | signoff run read by the study |
|---|---|---|
| `composite` | PTAT chain of one res_xhigh_po segment (l = 0.52 um) and six res_high_po segments (l = 2.35 um) | `signoff sim signoff/doublet.toml drift --corner tt --at vdd=1.62,1.8,1.98 -j 3 --out build/study/drift_tc/signoff`, run by `make drift` |
| `xhigh` | PTAT chain of four res_xhigh_po segments (l = 1.7 um) | `build/study/drift_probe`, the same command on the earlier layout |

| file | copied from |
|---|---|
| `signoff.csv` | `spec/drift/tt_vdd_1.8/drift.csv` of the signoff run, written by the drift testbench's post-processing |
| `with_tc.csv` | `drift_1.8.csv` of the study, the run with plain resistors that carry the res_xhigh_po card's tc1 and tc2 |
| `hand.json` | `tt_vdd_1.8/hand.json` of the study: the heads and bodies of each kind from the cards with their coefficients as ngspice evaluated them, both chains, and both chains as ngspice measured them |
