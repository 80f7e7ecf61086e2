v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT source: delta-VBE of a 1:8 pnp array across one res_xhigh_po and six res_high_po segments, 10 uA out at tt and 27 C} -300 -900 0 0 0.4 0.4 {}
T {An amplifier holds e1 and r equal, so M3 and M4 see the same drain voltage at every supply and temperature.} -300 -850 0 0 0.25 0.25 {}
T {The amplifier is biased from the loop (M8 into M10 and M11). MSD copies the current of M10 against the weak MPU, so st rises and MST pulls pg down whenever the loop carries little current.} -300 -820 0 0 0.25 0.25 {}
C {iopin.sym} -300 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -730 0 0 {name=p2 lab=vss}
C {opin.sym} -300 -700 0 0 {name=p3 lab=iout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M3[3:1] L=4 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=r}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=M4[3:1] L=4 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -570 0 1 {name=l5 lab=e1}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 220 -630 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=M5[12:1] L=4 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -570 0 1 {name=l9 lab=iout}
C {lab_pin.sym} 380 -600 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 420 -630 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -600 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=M6 L=4 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=l13 lab=od}
C {lab_pin.sym} 580 -600 0 0 {name=l14 lab=od}
C {lab_pin.sym} 620 -630 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -600 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=M7 L=4 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -570 0 1 {name=l17 lab=pg}
C {lab_pin.sym} 780 -600 0 0 {name=l18 lab=od}
C {lab_pin.sym} 820 -630 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -600 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -600 0 0 {name=M8[2:1] L=4 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -570 0 1 {name=l21 lab=nb2}
C {lab_pin.sym} 980 -600 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 1020 -630 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 -600 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=M1[8:1] L=4 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l25 lab=od}
C {lab_pin.sym} 580 -400 0 0 {name=l26 lab=r}
C {lab_pin.sym} 620 -370 0 1 {name=l27 lab=ot}
C {lab_pin.sym} 620 -400 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -400 0 0 {name=M2[8:1] L=4 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l29 lab=pg}
C {lab_pin.sym} 780 -400 0 0 {name=l30 lab=e1}
C {lab_pin.sym} 820 -370 0 1 {name=l31 lab=ot}
C {lab_pin.sym} 820 -400 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=M9 L=4 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l33 lab=ot}
C {lab_pin.sym} 680 -200 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 720 -170 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -400 0 0 {name=M11 L=4 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l37 lab=nb2}
C {lab_pin.sym} 980 -400 0 0 {name=l38 lab=nb2}
C {lab_pin.sym} 1020 -370 0 1 {name=l39 lab=nb}
C {lab_pin.sym} 1020 -400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=M10 L=4 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l41 lab=nb}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 1020 -170 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 0 0 0 {name=R1 L=2.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -400 -30 0 1 {name=l75 lab=r}
C {lab_pin.sym} -400 30 0 1 {name=l76 lab=rn1}
C {lab_pin.sym} -420 0 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 0 0 0 {name=R2 L=2.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -30 0 1 {name=l78 lab=rn1}
C {lab_pin.sym} -300 30 0 1 {name=l79 lab=rn2}
C {lab_pin.sym} -320 0 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 0 0 0 {name=R3 L=2.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -30 0 1 {name=l81 lab=rn2}
C {lab_pin.sym} -200 30 0 1 {name=l82 lab=rn3}
C {lab_pin.sym} -220 0 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} -100 0 0 0 {name=R4 L=0.52 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -100 -30 0 1 {name=l84 lab=rn3}
C {lab_pin.sym} -100 30 0 1 {name=l85 lab=rn4}
C {lab_pin.sym} -120 0 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R5 L=2.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l87 lab=rn4}
C {lab_pin.sym} 0 30 0 1 {name=l88 lab=rn5}
C {lab_pin.sym} -20 0 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=R6 L=2.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 1 {name=l90 lab=rn5}
C {lab_pin.sym} 100 30 0 1 {name=l91 lab=rn6}
C {lab_pin.sym} 80 0 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=R7 L=2.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l93 lab=rn6}
C {lab_pin.sym} 200 30 0 1 {name=l94 lab=e8}
C {lab_pin.sym} 180 0 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 0 200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l57 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l59 lab=e1}
C {sky130_fd_pr/pnp_05v5.sym} 200 200 0 0 {name=Q8[8:1] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l62 lab=e8}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MPU L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 1 {name=l63 lab=st}
C {lab_pin.sym} 1180 -600 0 0 {name=l64 lab=nb}
C {lab_pin.sym} 1220 -630 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 -600 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=MSD[2:1] L=2 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l67 lab=st}
C {lab_pin.sym} 1180 -400 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 1220 -370 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1220 -400 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MST L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l71 lab=pg}
C {lab_pin.sym} 1380 -400 0 0 {name=l72 lab=st}
C {lab_pin.sym} 1420 -370 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1420 -400 0 1 {name=l74 lab=vss}
