v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT source: delta-VBE of a 1:8 pnp array across 4 res_xhigh_po segments, 10 uA out at tt and 27 C} -300 -700 0 0 0.4 0.4 {}
T {Self-biased loop of low-threshold devices so that it fits under 1.62 V at ss and -40 C. MPU, MSD and MST start it from the zero-current state.} -300 -650 0 0 0.25 0.25 {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -530 0 0 {name=p2 lab=vss}
C {opin.sym} -300 -500 0 0 {name=p3 lab=iout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M3[3:1] L=2 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=pg}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M4[3:1] L=2 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=ng}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M5[24:1] L=2 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l9 lab=iout}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 420 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M2[4:1] L=4 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=pg}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=r}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M1[4:1] L=4 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l17 lab=ng}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=ng}
C {lab_pin.sym} 220 -170 0 1 {name=l19 lab=e1}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} -200 0 0 0 {name=R1 L=3.8 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -30 0 1 {name=l21 lab=r}
C {lab_pin.sym} -200 30 0 1 {name=l22 lab=rn1}
C {lab_pin.sym} -220 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} -100 0 0 0 {name=R2 L=3.8 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -100 -30 0 1 {name=l24 lab=rn1}
C {lab_pin.sym} -100 30 0 1 {name=l25 lab=rn2}
C {lab_pin.sym} -120 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 0 0 0 {name=R3 L=3.8 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l27 lab=rn2}
C {lab_pin.sym} 0 30 0 1 {name=l28 lab=rn3}
C {lab_pin.sym} -20 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 0 0 0 {name=R4 L=3.8 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 1 {name=l30 lab=rn3}
C {lab_pin.sym} 100 30 0 1 {name=l31 lab=e8}
C {lab_pin.sym} 80 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 0 200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=e1}
C {sky130_fd_pr/pnp_05v5.sym} 200 200 0 0 {name=Q8[8:1] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l38 lab=e8}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPU L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l39 lab=st}
C {lab_pin.sym} 580 -400 0 0 {name=l40 lab=ng}
C {lab_pin.sym} 620 -430 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MSD L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l43 lab=st}
C {lab_pin.sym} 580 -200 0 0 {name=l44 lab=ng}
C {lab_pin.sym} 620 -170 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MST L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l47 lab=pg}
C {lab_pin.sym} 780 -200 0 0 {name=l48 lab=st}
C {lab_pin.sym} 820 -170 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 820 -200 0 1 {name=l50 lab=vss}
