| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest error of the output current against the designed ratio, 10 uA in, output from 0.5 V to vdd | at most 1 | 0.39 | % | ss_cold_low | 0.39 | 0.39 | met |
| largest error of the output current against the designed ratio, 10 uA in, output from 0 V to vdd - 0.5 V | at most 1 | 0.24 | % | ss_cold_low | 0.24 | 0.24 | met |
| error of the array's delta-VBE at equal emitter currents against two kit pnp_05v5 devices at an 8:1 current ratio | at most 1 | 0.21 | % | ss_cold_low | 0.21 | 0.21 | met |
