* run at tt, 1.8 V, 27 C
Vdd vdd 0 {vdd}
Vcm cm 0 1.2
Vid vid 0 0
Vdp outp_d 0 1.2
Vdn outn_d 0 1.2
