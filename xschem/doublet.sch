v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Multi-tanh doublet, top} -200 -250 0 0 0.4 0.4 {}
T {The PTAT source drives the tail reference. Current into itune adds to it.} -200 -210 0 0 0.25 0.25 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -90 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -30 0 0 {name=p4 lab=inn}
C {opin.sym} -300 0 0 0 {name=p5 lab=outp}
C {opin.sym} -300 30 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 60 0 0 {name=p7 lab=itune}
C {gm_doublet.sym} 100 0 0 0 {name=x1}
C {lab_pin.sym} 100 80 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 20 -20 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 180 -20 0 1 {name=l4 lab=outp}
C {lab_pin.sym} 180 0 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 20 40 0 0 {name=l6 lab=itune}
C {ptat.sym} 100 200 0 0 {name=x2}
C {lab_pin.sym} 100 140 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 100 260 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 180 200 0 1 {name=l9 lab=itune}
