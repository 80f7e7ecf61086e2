** hand-written amplifier-held PTAT source, schematic names
.subckt ptat vdd vss iout
XM3[2] r pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1
XM3[1] r pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1
XM4[2] e1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1
XM4[1] e1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1
XM5[2] iout pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1
XM5[1] iout pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1
XM6 od od vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1
XM7 pg od vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1
XM8 nb2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=12 nf=1 m=1
XM1 od r ot vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
XM2 pg e1 ot vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
XM9 ot nb vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
XM10 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
XM11 nb2 nb2 nb vss sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 m=1
XR1 rn1 r vss sky130_fd_pr__res_xhigh_po_0p69 L=1.7 mult=1 m=1
XR2 e8 rn1 vss sky130_fd_pr__res_xhigh_po_0p69 L=1.7 mult=1 m=1
XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
XQ8[2] vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
XQ8[1] vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
XMPU st nb2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 m=1
XMSD st nb2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XMST pg st vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
.ends
