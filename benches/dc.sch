v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {DC transfer of the doublet and the reference pair} -420 -560 0 0 0.4 0.4 {}
C {devices/vsource.sym} -400 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -430 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -400 -370 0 1 {name=p2 lab=0}
C {devices/vsource.sym} -300 -400 0 0 {name=Vcm value=1.2 savecurrent=false}
C {devices/lab_pin.sym} -300 -430 0 1 {name=p3 lab=cm}
C {devices/lab_pin.sym} -300 -370 0 1 {name=p4 lab=0}
C {devices/vsource.sym} -200 -400 0 0 {name=Vid value=0 savecurrent=false}
C {devices/lab_pin.sym} -200 -430 0 1 {name=p5 lab=vid}
C {devices/lab_pin.sym} -200 -370 0 1 {name=p6 lab=0}
C {devices/vcvs.sym} -40 -400 0 0 {name=Einp value=0.5}
C {devices/lab_pin.sym} -40 -430 0 1 {name=p7 lab=inp}
C {devices/lab_pin.sym} -40 -370 0 1 {name=p8 lab=cm}
C {devices/lab_pin.sym} -80 -420 0 0 {name=p9 lab=vid}
C {devices/lab_pin.sym} -80 -380 0 0 {name=p10 lab=0}
C {devices/vcvs.sym} 120 -400 0 0 {name=Einn value=-0.5}
C {devices/lab_pin.sym} 120 -430 0 1 {name=p11 lab=inn}
C {devices/lab_pin.sym} 120 -370 0 1 {name=p12 lab=cm}
C {devices/lab_pin.sym} 80 -420 0 0 {name=p13 lab=vid}
C {devices/lab_pin.sym} 80 -380 0 0 {name=p14 lab=0}
C {doublet.sym} 400 -400 0 0 {name=x1}
C {devices/lab_pin.sym} 400 -480 0 1 {name=p15 lab=vdd}
C {devices/lab_pin.sym} 400 -320 0 1 {name=p16 lab=0}
C {devices/lab_pin.sym} 320 -420 0 0 {name=p17 lab=inp}
C {devices/lab_pin.sym} 320 -400 0 0 {name=p18 lab=inn}
C {devices/lab_pin.sym} 480 -420 0 1 {name=p19 lab=outp_d}
C {devices/lab_pin.sym} 480 -400 0 1 {name=p20 lab=outn_d}
C {devices/lab_pin.sym} 320 -360 0 0 {name=p21 lab=itune_d}
C {refpair.sym} 400 -160 0 0 {name=x2}
C {devices/lab_pin.sym} 400 -240 0 1 {name=p22 lab=vdd}
C {devices/lab_pin.sym} 400 -80 0 1 {name=p23 lab=0}
C {devices/lab_pin.sym} 320 -180 0 0 {name=p24 lab=inp}
C {devices/lab_pin.sym} 320 -160 0 0 {name=p25 lab=inn}
C {devices/lab_pin.sym} 480 -180 0 1 {name=p26 lab=outp_r}
C {devices/lab_pin.sym} 480 -160 0 1 {name=p27 lab=outn_r}
C {devices/lab_pin.sym} 320 -120 0 0 {name=p28 lab=itune_r}
C {devices/vsource.sym} 640 -400 0 0 {name=Vdp value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 640 -430 0 1 {name=p29 lab=outp_d}
C {devices/lab_pin.sym} 640 -370 0 1 {name=p30 lab=0}
C {devices/vsource.sym} 760 -400 0 0 {name=Vdn value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 760 -430 0 1 {name=p31 lab=outn_d}
C {devices/lab_pin.sym} 760 -370 0 1 {name=p32 lab=0}
C {devices/vsource.sym} 640 -160 0 0 {name=Vrp value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 640 -190 0 1 {name=p33 lab=outp_r}
C {devices/lab_pin.sym} 640 -130 0 1 {name=p34 lab=0}
C {devices/vsource.sym} 760 -160 0 0 {name=Vrn value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 760 -190 0 1 {name=p35 lab=outn_r}
C {devices/lab_pin.sym} 760 -130 0 1 {name=p36 lab=0}
C {devices/isource.sym} -400 -160 0 0 {name=Itd value=10u}
C {devices/lab_pin.sym} -400 -190 0 1 {name=p37 lab=vdd}
C {devices/lab_pin.sym} -400 -130 0 1 {name=p38 lab=itune_d}
C {devices/isource.sym} -280 -160 0 0 {name=Itr value=10u}
C {devices/lab_pin.sym} -280 -190 0 1 {name=p39 lab=vdd}
C {devices/lab_pin.sym} -280 -130 0 1 {name=p40 lab=itune_r}
C {devices/code_shown.sym} -420 20 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vid -0.3 0.3 0.002
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vrn) - i(Vrp)
wrdata dc.txt idbl iref
.endc"}
