* hand-written amplifier-held PTAT source, renumbered as an extraction names it
.subckt ptat vdd vss iout
X0 pg e1 ot vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X1 r pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=4
X2 od r ot vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X3 e1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=4
X4 iout pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=4
X5 od od vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=4
X6 pg od vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=4
X7 nb2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=4
X8 ot nb vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X9 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X10 nb2 nb2 nb vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X11 r net_5_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.7
X12 e8 net_5_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=1.7
X13 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X14 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X15 st nb2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X16 st nb2 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X17 pg st vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X18 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0 ps=0 w=6 l=4
Cw0 od ot 1.1e-15
Cw1 od pg 2.2e-15
Cw2 ot vss 3.3e-15
Cw3 pg vdd 4.4e-15
Cw4 e1 r 5.5e-15
.ends ptat
