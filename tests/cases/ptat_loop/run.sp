* run at tt, 1.62 V, 27 C
.temp 27
.param vdd=1.62
.include cells.spice
Vdd vdd 0 {vdd}
x1 vdd 0 inp inn outp_d outn_d itune_d doublet
Vdp outp_d 0 1.2
Vdn outn_d 0 1.2
.control
set wr_singlescale
dc Vid -0.3 0.3 0.002
.endc
.subckt tc_makeup vdd out
.ends
.end
