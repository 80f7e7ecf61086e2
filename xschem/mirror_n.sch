v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascoded nfet mirror 1:1:2, test cell} 0 -300 0 0 0.4 0.4 {}
T {The reference drops about 0.31 V across R1 (tt), which sets the cascode gates above the mirror gates} 0 -260 0 0 0.25 0.25 {}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=iin}
C {opin.sym} -300 -90 0 0 {name=p2 lab=out1}
C {opin.sym} -300 -60 0 0 {name=p3 lab=out2}
C {iopin.sym} -300 -30 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -150 0 0 {name=R1 L=4.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -180 0 1 {name=l1 lab=iin}
C {lab_pin.sym} 0 -120 0 1 {name=l2 lab=gate}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC0 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=gate}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=iin}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=y}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MM0 L=8 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l8 lab=y}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 20 130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MC1 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l12 lab=out1}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=iin}
C {lab_pin.sym} 220 30 0 1 {name=l14 lab=z1}
C {lab_pin.sym} 220 0 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MM1 L=8 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l16 lab=z1}
C {lab_pin.sym} 180 100 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 220 130 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MC2[2:1] L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l20 lab=out2}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=iin}
C {lab_pin.sym} 420 30 0 1 {name=l22 lab=z2}
C {lab_pin.sym} 420 0 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MM2[2:1] L=8 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l24 lab=z2}
C {lab_pin.sym} 380 100 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 420 130 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l27 lab=vss}
