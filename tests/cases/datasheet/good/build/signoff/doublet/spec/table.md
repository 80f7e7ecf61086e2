| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gm at zero input over the reference pair's Gm | at least 0.55, at most 0.75 | 0.66536 |  | ss_hot_low | 0.66521 | 0.66536 | met |
| input amplitude at 1-dB Gm compression over the reference pair's | at least 1.6 | 1.9765 |  | ff_cold | 1.9765 | 1.9896 | met |
| HD3 at 10 mV peak differential input, coherent FFT | at most -60 | -76.338 | dBc | ff_cold | -90.01 | -76.338 | met |
| input noise density at 1 MHz over the reference pair's | at most 3 | 2.6143 | dB | ss_cold | 2.3497 | 2.6143 | met |
| largest departure of Gm per tail current from its value at the nominal tail, over 0.5 to 2 times that tail | at most 5 | 3.9036 | % | ff_cold | 2.1209 | 3.9036 | met |
| width | at most 150 | 139.78 | um | the bounding box of doublet | 139.78 | 139.78 | met |
| height | at most 150 | 148.86 | um | the bounding box of doublet | 148.86 | 148.86 | met |
| magnitude of the input offset without mismatch | at most 1 | 1.583e-08 | mV | ff_cold | 2.0817e-13 | 1.583e-08 | met |
| from the end of a 10 us supply ramp until both tails hold 90% of their final current | at most 50 | 1.9978 | us | ss_hot_low | 0 | 1.9978 | met |
| HD2 at 10 mV peak differential input, every mismatch sample | at most -60 | -76.756 | dBc | tt sample 10 | -113.61 | -76.756 | met (stretch) |
| input offset under mismatch | at least -6, at most 6 | 0.96568 | mV | tt, 3sigma of 40 samples | -0.96206 | 0.96568 | met (stretch) |
| Gm spread from -40 to 125 C over Gm at 27 C | at most 10 | 2.826 | % | tt | 2.826 | 2.826 | met (stretch) |
