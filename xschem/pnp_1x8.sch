v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pnp 1:8 array, test cell} 0 -300 0 0 0.4 0.4 {}
T {Q1 is the centre unit of the 3 x 3 layout, Q2 to Q9 surround it} 0 -260 0 0 0.25 0.25 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=e1}
C {iopin.sym} -300 -90 0 0 {name=p2 lab=e8}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=e1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 200 0 0 0 {name=Q[9:2] model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l4 lab=e8}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=vss}
