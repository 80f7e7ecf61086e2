v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doublet core 15:4 and 4:15 with its two 10 uA tails} 0 -500 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MMA L=8 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=lMMAd lab=sa}
C {lab_pin.sym} 180 -200 0 0 {name=lMMAg lab=iref}
C {lab_pin.sym} 220 -170 0 1 {name=lMMAs lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=lMMAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MMB L=8 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=lMMBd lab=sb}
C {lab_pin.sym} 380 -200 0 0 {name=lMMBg lab=iref}
C {lab_pin.sym} 420 -170 0 1 {name=lMMBs lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=lMMBb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MA1[15:1] L=0.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=lkA1d lab=outp}
C {lab_pin.sym} -20 100 0 0 {name=lkA1g lab=inp}
C {lab_pin.sym} 20 130 0 1 {name=lkA1s lab=sa}
C {lab_pin.sym} 20 100 0 1 {name=lkA1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MA2[4:1] L=0.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=lkA2d lab=outn}
C {lab_pin.sym} 180 100 0 0 {name=lkA2g lab=inn}
C {lab_pin.sym} 220 130 0 1 {name=lkA2s lab=sa}
C {lab_pin.sym} 220 100 0 1 {name=lkA2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MB1[4:1] L=0.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=lkB1d lab=outp}
C {lab_pin.sym} 380 100 0 0 {name=lkB1g lab=inp}
C {lab_pin.sym} 420 130 0 1 {name=lkB1s lab=sb}
C {lab_pin.sym} 420 100 0 1 {name=lkB1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MB2[15:1] L=0.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=lkB2d lab=outn}
C {lab_pin.sym} 580 100 0 0 {name=lkB2g lab=inn}
C {lab_pin.sym} 620 130 0 1 {name=lkB2s lab=sb}
C {lab_pin.sym} 620 100 0 1 {name=lkB2b lab=vss}
