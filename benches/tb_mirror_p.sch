v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Output current of the pfet mirror against output voltage} -420 -560 0 0 0.4 0.4 {}
C {devices/vsource.sym} -400 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -430 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -400 -370 0 1 {name=p2 lab=0}
C {mirror_p.sym} 0 -400 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -420 0 0 {name=p3 lab=iin}
C {devices/lab_pin.sym} 80 -420 0 1 {name=p4 lab=out1}
C {devices/lab_pin.sym} 80 -400 0 1 {name=p5 lab=out2}
C {devices/lab_pin.sym} 0 -460 0 1 {name=p15 lab=vdd}
C {devices/lab_pin.sym} 0 -340 0 1 {name=p6 lab=0}
C {devices/isource.sym} -240 -400 0 0 {name=Iin value=10u}
C {devices/lab_pin.sym} -240 -430 0 1 {name=p7 lab=iin}
C {devices/lab_pin.sym} -240 -370 0 1 {name=p8 lab=0}
C {devices/vsource.sym} 200 -400 0 0 {name=Vo1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 200 -430 0 1 {name=p9 lab=out1}
C {devices/lab_pin.sym} 200 -370 0 1 {name=p10 lab=vo}
C {devices/vsource.sym} 320 -400 0 0 {name=Vo2 value=0 savecurrent=false}
C {devices/lab_pin.sym} 320 -430 0 1 {name=p11 lab=out2}
C {devices/lab_pin.sym} 320 -370 0 1 {name=p12 lab=vo}
C {devices/vsource.sym} 440 -400 0 0 {name=Vsw value=0 savecurrent=false}
C {devices/lab_pin.sym} 440 -430 0 1 {name=p13 lab=vo}
C {devices/lab_pin.sym} 440 -370 0 1 {name=p14 lab=0}
C {devices/code_shown.sym} -420 -240 0 0 {name=control only_toplevel=false value=".csparam vdd=\{vdd\}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vsw 0 $&vdd 0.01
let iout1 = i(Vo1)
let iout2 = i(Vo2)
wrdata mirror_p.txt iout1 iout2
.endc"}
