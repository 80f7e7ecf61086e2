v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Delta-VBE of the pnp 1:8 array against two kit pnp devices at 8:1 current, fed from the supply} -420 -560 0 0 0.4 0.4 {}
T {300 nA, where the W3p40 reference pair agrees with the array within 0.2 %. At 1 uA the kit ikf lifts the 8I device by 0.5 to 0.9 %, and at 40 nA its ise skews the array by 0.3 to 0.9 %} -420 -520 0 0 0.25 0.25 {}
C {devices/vsource.sym} -400 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -430 0 1 {name=p20 lab=vdd}
C {devices/lab_pin.sym} -400 -370 0 1 {name=p21 lab=0}
C {pnp_1x8.sym} 0 -400 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -420 0 0 {name=p1 lab=e1}
C {devices/lab_pin.sym} -80 -400 0 0 {name=p2 lab=e8}
C {devices/lab_pin.sym} 0 -340 0 1 {name=p3 lab=0}
C {devices/isource.sym} -240 -400 0 0 {name=I1 value=300n}
C {devices/lab_pin.sym} -240 -430 0 1 {name=p4 lab=vdd}
C {devices/lab_pin.sym} -240 -370 0 1 {name=p5 lab=e1}
C {devices/isource.sym} -160 -400 0 0 {name=I8 value=300n}
C {devices/lab_pin.sym} -160 -430 0 1 {name=p6 lab=vdd}
C {devices/lab_pin.sym} -160 -370 0 1 {name=p7 lab=e8}
C {sky130_fd_pr/pnp_05v5.sym} 240 -400 0 0 {name=QK8 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {devices/lab_pin.sym} 260 -430 0 1 {name=p8 lab=k8}
C {devices/lab_pin.sym} 220 -400 0 0 {name=p9 lab=0}
C {devices/lab_pin.sym} 260 -370 0 1 {name=p10 lab=0}
C {devices/isource.sym} 360 -400 0 0 {name=IK8 value=2.4u}
C {devices/lab_pin.sym} 360 -430 0 1 {name=p11 lab=vdd}
C {devices/lab_pin.sym} 360 -370 0 1 {name=p12 lab=k8}
C {sky130_fd_pr/pnp_05v5.sym} 480 -400 0 0 {name=QK1 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 1 {name=p13 lab=k1}
C {devices/lab_pin.sym} 460 -400 0 0 {name=p14 lab=0}
C {devices/lab_pin.sym} 500 -370 0 1 {name=p15 lab=0}
C {devices/isource.sym} 600 -400 0 0 {name=IK1 value=300n}
C {devices/lab_pin.sym} 600 -430 0 1 {name=p16 lab=vdd}
C {devices/lab_pin.sym} 600 -370 0 1 {name=p17 lab=k1}
C {devices/code_shown.sym} -420 -240 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
* one-point sweep of I1 at its own value, so that wrdata has a scale
dc I1 300n 300n 1
wrdata pnp.txt v(e1) v(e8) v(k8) v(k1)
.endc"}
