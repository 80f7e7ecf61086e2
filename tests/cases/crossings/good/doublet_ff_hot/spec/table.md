| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gm at zero input over the reference pair's Gm | at least 0.55, at most 0.75 | 0.6653 |  | ff_hot | 0.6653 | 0.6653 | met |
| magnitude of the input offset without mismatch | at most 1 | 1.5e-08 | mV | ff_hot | 1.5e-08 | 1.5e-08 | met |
| from the end of a 10 us supply ramp until both tails hold 90% of their final current | at most 50 | 0 | us | ff_hot | 0 | 0 | met |
