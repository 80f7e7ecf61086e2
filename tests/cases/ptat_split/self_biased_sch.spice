** hand-written self-biased PTAT source, schematic names
.subckt ptat vdd vss iout
XM3[2] pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=1
XM3[1] pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=1
XM4[2] ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=1
XM4[1] ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=1
XM5[3] iout pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=1
XM5[2] iout pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=1
XM5[1] iout pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12 nf=1 m=1
XM2[2] pg ng r vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
XM2[1] pg ng r vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
XM1[2] ng ng e1 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
XM1[1] ng ng e1 vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
XR1 rn1 r vss sky130_fd_pr__res_xhigh_po_0p69 L=3.8 mult=1 m=1
XR2 e8 rn1 vss sky130_fd_pr__res_xhigh_po_0p69 L=3.8 mult=1 m=1
XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
XQ8[2] vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
XQ8[1] vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
XMPU st ng vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 m=1
XMSD st ng vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XMST pg st vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
.ends
