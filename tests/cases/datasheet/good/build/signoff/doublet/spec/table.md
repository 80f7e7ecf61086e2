| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gm at zero input over the reference pair's Gm | at least 0.55, at most 0.75 | 0.66562 |  | ss_hot_low | 0.66521 | 0.66562 | met |
| input amplitude at 1-dB Gm compression over the reference pair's | at least 1.6 | 1.9788 |  | ff_cold | 1.9788 | 1.9959 | met |
| HD3 at 10 mV peak differential input, coherent FFT | at most -60 | -76.419 | dBc | ff_cold | -89.859 | -76.419 | met |
| input noise density at 1 MHz over the reference pair's | at most 3 | 2.7992 | dB | ss_cold | 2.2797 | 2.7992 | met |
| largest departure of Gm per tail current from its value at the nominal tail, over 0.5 to 2 times that tail | at most 5 | 3.8349 | % | ff_cold | 2.0868 | 3.8349 | met |
| width | at most 150 | 120.42 | um | the bounding box of doublet | 120.42 | 120.42 | met |
| height | at most 150 | 138.94 | um | the bounding box of doublet | 138.94 | 138.94 | met |
| magnitude of the input offset without mismatch | at most 1 | 6.6224e-08 | mV | ss_cold | 6.1012e-10 | 6.6224e-08 | met |
| from the end of a 10 us supply ramp until both tails hold 90% of their final current | at most 50 | 0 | us | tt | 0 | 0 | met |
| HD2 at 10 mV peak differential input, every mismatch sample | at most -60 | -76.704 | dBc | tt sample 10 | -112.85 | -76.704 | met (stretch) |
| input offset under mismatch | at least -6, at most 6 | 1.0188 | mV | tt, 3sigma of 40 samples | -0.99775 | 1.0188 | met (stretch) |
| Gm spread from -40 to 125 C over Gm at 27 C | at most 10 | 20.028 | % | tt | 20.028 | 20.028 | missed (stretch) |
