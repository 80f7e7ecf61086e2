* run at tt, 1.8 V, 27 C
Vdd vdd 0 {vdd}
Vcm cm 0 1.2
Vid vid 0 dc 0 ac 1 sin(0 0.01 100k)
Vdp outp_d 0 1.2
Vdn outn_d 0 1.2
Vrp outp_r 0 1.2
Vrn outn_r 0 1.2
