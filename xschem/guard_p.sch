v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One nfet inside a p+ guard ring, test cell} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 -90 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=g}
C {iopin.sym} -300 -30 0 0 {name=p3 lab=s}
C {iopin.sym} -300 0 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
