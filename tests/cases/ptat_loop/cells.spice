* extracted cells for the PTAT loop tests
.subckt refpair vdd vss inp inn outp outn itune
X1 x2_e8 net_d vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
X2 x2_r net_d vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
.ends refpair

.subckt doublet vdd vss inp inn outp outn itune
X1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
X2 x2_e8 net_a vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
X3 net_b net_c vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
X4 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
X5 x2_r net_c vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
X6 x2_pg x2_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=12
X7 net_b net_a vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
X8 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
.ends doublet

.subckt bare vdd vss
X1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=3.8
X2 net_e net_f vss sky130_fd_pr__res_high_po_0p35 l=2
.ends bare
