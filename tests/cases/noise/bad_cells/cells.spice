* The cells of bench noise
* doublet
.subckt doublet vdd vss inp inn outp outn itune
X0 itune__label6xt0 x1_gate__a_1058_4089t0 vss__label1xt48 sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X1 outp__label4xt17 inp__label2xt8 x1_sa__a_400_7632t8 vss__label1xt16 sky130_fd_pr__nfet_01v8 ad=11.6 pd=80.58
+ as=11.6 ps=80.58 w=40 l=1
X2 outp__label4xt4 inp__label2xt5 x1_sa vss__label1xt19 sky130_fd_pr__nfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=1
X4 outn__label5xt15 inn__label3xt13 x1_sb__a_658_4089t8 vss__label1xt53 sky130_fd_pr__nfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=1
Rw0 itune itune__label6xn16 45.7526
Rw1 itune__label6xn16 itune__label6xt0 22.1566
Q7 itune vss x1_gate npn
.ends doublet

* refpair
.subckt refpair vdd vss inp inn outp outn itune
X0 outp__label4xt1 inp__label2xt1 x1_s vss sky130_fd_pr__nfet_01v8 w=40 l=1
.ends refpair
