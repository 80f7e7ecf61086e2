# Datasheet test inputs

`good/` is a small project tree that the datasheet generator reads as its root. It was written by `cut.py` beside this file, run from the project root after `signoff run signoff/doublet.toml` and `make long` on the same tree (both at commit 5513bd6, as their `run.txt` files say) and after the drift and Verilog-A runs below (`make drift` at 5513bd6 and `make va-check` at d9dcf5b). Rerun the script to rewrite it.

The script cuts the real runs down as follows.

| part | taken from | cut |
|---|---|---|
| `signoff/` | the project's configuration and its locked limits | copied whole |
| `build/signoff/doublet/report.json` | the signoff run | only the name, verdict, figures, the spec check's items and the hash of `build/layout/doublet.gds` |
| `build/signoff/doublet/run.txt`, `spec/values.csv`, `spec/table.md` | the signoff run | copied whole |
| `build/signoff/doublet/spec/BENCH/CORNER/run.sp` | the dc, sig, noise and bias decks of the signoff run | the title line and the lines of the voltage sources |
| `build/signoff/doublet/spec/bias/CORNER/bias.txt` | the signoff run | copied whole |
| `build/study/long/run.txt`, `spec/values.csv` | the long run | copied whole |
| `build/study/long/spec/dc/CORNER_long_1.0/dc.txt` | the long run | every 12th point, so 6 mV steps |
| `build/study/long/spec/sig/CORNER_long_1.0/` | the long run | records 1, 16 and 23 (10, 50 and 112 mV; record 2 is the -50 dBV point since the long form took it) renumbered 1 to 3, every 8th sample, so 64 points of 3 periods, with `sig.txt` changed to match |
| `build/study/long/spec/noise/CORNER_long_1.0/density_*.txt` | the long run | every 4th frequency, which keeps 1 MHz |

The script takes the drift bench's `drift.csv`, its `gm_drift` line of `values.csv` and its line of `table.md` from the whole signoff run, and from `signoff sim signoff/doublet.toml drift` in `build/study/drift_sim` only when the run lacks that bench. The drift study with the resistor's coefficient (`build/study/drift_tc`, `make drift`) gives `run.txt`, `drift.csv` and the tables of the three supplies, `drift_1.62.csv`, `drift_1.8.csv` and `drift_1.98.csv`. The Verilog-A comparison (`build/study/va`, `make va-check`) gives `run.txt`, `compare.csv` and the Verilog-A testbench's `post.log` at tt. Each is copied whole.

The tests add the layout themselves: each writes a small GDS at `build/layout/doublet.gds` and puts its hash in the copy of `report.json`, because the project commits no GDS.
