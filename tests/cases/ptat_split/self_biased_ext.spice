* hand-written self-biased PTAT source, renumbered as an extraction names it
.subckt ptat vdd vss iout
X0 st ng vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
X2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0 ps=0 w=6 l=4
X3 iout pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X4 pg ng r vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X5 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X6 iout pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X7 ng ng e1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X8 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=0 ps=0 w=12 l=2
X10 st ng vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X11 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X12 pg st vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X13 r net_22_27_19_28 vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
X14 e8 net_22_27_19_28 vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
X15 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X16 iout pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X17 iout pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
Cw0 e1 e8 6.48025e-15
Cw1 iout pg 2.62275e-14
Cw2 ng pg 1.682e-14
Cw3 pg vdd 6.99699e-14
.ends ptat
