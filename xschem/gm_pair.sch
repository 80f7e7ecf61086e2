v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference pair 19:19 with its 20 uA tail} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -90 0 0 {name=p2 lab=inp}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=inn}
C {opin.sym} -300 -30 0 0 {name=p4 lab=outp}
C {opin.sym} -300 0 0 0 {name=p5 lab=outn}
C {ipin.sym} -300 30 0 0 {name=p6 lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MM0 L=8 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MMT[2:1] L=8 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=lTd[2:1] lab=s}
C {lab_pin.sym} 180 -200 0 0 {name=lTg[2:1] lab=iref}
C {lab_pin.sym} 220 -170 0 1 {name=lTs[2:1] lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=lTb[2:1] lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MA[19:1] L=0.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=lkAd lab=outp}
C {lab_pin.sym} -20 100 0 0 {name=lkAg lab=inp}
C {lab_pin.sym} 20 130 0 1 {name=lkAs lab=s}
C {lab_pin.sym} 20 100 0 1 {name=lkAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MB[19:1] L=0.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=lkBd lab=outn}
C {lab_pin.sym} 180 100 0 0 {name=lkBg lab=inn}
C {lab_pin.sym} 220 130 0 1 {name=lkBs lab=s}
C {lab_pin.sym} 220 100 0 1 {name=lkBb lab=vss}
