* Stand-in doublet of ideal elements with capacitances known by hand
.subckt doublet vdd vss inp inn outp outn itune
Cp inp vss 700f
Cn inn vss 700f
Cx inp inn 300f
Ip outp vss 10u
In outn vss 10u
Iref vdd itune 50u
Rref itune vss 10k
.ends
