* The cells of bench noise
* doublet
.subckt gm_doublet vss inp inn outp outn iref
XMA1[1] outp inp sa vss sky130_fd_pr__nfet_01v8 l=1 w=40 nf=1 m=1
.ends gm_doublet

.subckt doublet vdd vss inp inn outp outn itune
x1 vss inp inn outp outn itune gm_doublet
.ends doublet
