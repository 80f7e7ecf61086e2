v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ratioed pair 15:4, test cell} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -90 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 -30 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 0 0 0 {name=p5 lab=s}
C {iopin.sym} -300 30 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA[15:1] L=0.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB[4:1] L=0.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=s}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
