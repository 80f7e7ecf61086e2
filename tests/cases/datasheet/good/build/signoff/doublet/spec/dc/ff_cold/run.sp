* run at ff, 1.98 V, -40 C, res low, cap low
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vcm cm 0 1.2
Vid vid 0 0
Vdp outp_d 0 1.2
Vdn outn_d 0 1.2
Vrp outp_r 0 1.2
Vrn outn_r 0 1.2
