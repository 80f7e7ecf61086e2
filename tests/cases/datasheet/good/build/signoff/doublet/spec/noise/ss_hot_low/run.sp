* run at ss, 1.62 V, 125 C, res low, cap low
Vdd vdd 0 {vdd}
Vcm cm 0 1.2
Vid vid 0 dc 0 ac 1
Vdp outp_d 0 1.2
Vdn outn_d 0 1.2
Vrp outp_r 0 1.2
Vrn outn_r 0 1.2
