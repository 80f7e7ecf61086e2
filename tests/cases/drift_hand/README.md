# Drift hand check inputs

These files are copies from one `make drift` run at commit 24dc57b-dirty.

| file | copied from |
|---|---|
| `signoff.csv` | `build/study/drift_tc/signoff/spec/drift/tt/drift.csv`, written by the drift testbench's post-processing in `signoff sim` |
| `with_tc.csv` | `build/study/drift_tc/drift.csv`, the run with plain resistors that carry the card's tc1 and tc2 |
| `card.csv` | tc1 and tc2 as ngspice evaluated them in the probe run (`build/study/drift_tc/probe/probe.sp.log`), and tnom of the card's `.model resbody` |
