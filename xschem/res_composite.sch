v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Composite resistor test cell: res_high_po either side of one res_xhigh_po segment, in series} 0 -200 0 0 0.4 0.4 {}
T {The layout rings the chain with dummy segments of each column's kind on vss, which LVS drops as shorted devices} 0 -160 0 0 0.25 0.25 {}
C {iopin.sym} -300 -90 0 0 {name=p1 lab=ra}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=rb}
C {iopin.sym} -300 -30 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=2.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=ra}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=r_1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=R2 L=2.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 1 {name=l4 lab=r_2}
C {lab_pin.sym} 100 30 0 1 {name=l5 lab=r_1}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 0 0 0 {name=R3 L=0.7 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l7 lab=r_2}
C {lab_pin.sym} 200 30 0 1 {name=l8 lab=r_3}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=R4 L=2.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l10 lab=r_4}
C {lab_pin.sym} 300 30 0 1 {name=l11 lab=r_3}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R5 L=2.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l13 lab=r_4}
C {lab_pin.sym} 400 30 0 1 {name=l14 lab=rb}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=vss}
