v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {The extracted doublet against its Verilog-A model at 100 kHz} -420 -560 0 0 0.4 0.4 {}
C {devices/vsource.sym} -400 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -430 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -400 -370 0 1 {name=p2 lab=0}
C {devices/vsource.sym} -300 -400 0 0 {name=Vcm value="dc 1.2 ac 0" savecurrent=false}
C {devices/lab_pin.sym} -300 -430 0 1 {name=p3 lab=cm}
C {devices/lab_pin.sym} -300 -370 0 1 {name=p4 lab=0}
C {devices/vsource.sym} -200 -400 0 0 {name=Vid value="dc 0 ac 1 sin(0 0.01 100k)" savecurrent=false}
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
C {devices/vsource.sym} 200 -560 0 0 {name=Vsdp value=0 savecurrent=false}
C {devices/lab_pin.sym} 200 -590 0 1 {name=p15 lab=inp}
C {devices/lab_pin.sym} 200 -530 0 1 {name=p16 lab=inp_d}
C {devices/vsource.sym} 280 -560 0 0 {name=Vsdn value=0 savecurrent=false}
C {devices/lab_pin.sym} 280 -590 0 1 {name=p17 lab=inn}
C {devices/lab_pin.sym} 280 -530 0 1 {name=p18 lab=inn_d}
C {doublet.sym} 400 -400 0 0 {name=x1}
C {devices/lab_pin.sym} 400 -480 0 1 {name=p19 lab=vdd}
C {devices/lab_pin.sym} 400 -320 0 1 {name=p20 lab=0}
C {devices/lab_pin.sym} 320 -420 0 0 {name=p21 lab=inp_d}
C {devices/lab_pin.sym} 320 -400 0 0 {name=p22 lab=inn_d}
C {devices/lab_pin.sym} 480 -420 0 1 {name=p23 lab=outp_d}
C {devices/lab_pin.sym} 480 -400 0 1 {name=p24 lab=outn_d}
C {devices/lab_pin.sym} 320 -360 0 0 {name=p25 lab=itune_d}
C {devices/vsource.sym} 640 -400 0 0 {name=Vdp value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 640 -430 0 1 {name=p26 lab=outp_d}
C {devices/lab_pin.sym} 640 -370 0 1 {name=p27 lab=0}
C {devices/vsource.sym} 760 -400 0 0 {name=Vdn value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 760 -430 0 1 {name=p28 lab=outn_d}
C {devices/lab_pin.sym} 760 -370 0 1 {name=p29 lab=0}
C {tc_makeup.sym} -400 -160 0 0 {name=xpd}
C {devices/lab_pin.sym} -400 -220 0 1 {name=p30 lab=vdd}
C {devices/lab_pin.sym} -400 -100 0 1 {name=p31 lab=itune_d}
C {devices/vsource.sym} 200 -160 0 0 {name=Vsvp value=0 savecurrent=false}
C {devices/lab_pin.sym} 200 -190 0 1 {name=p32 lab=inp}
C {devices/lab_pin.sym} 200 -130 0 1 {name=p33 lab=inp_v}
C {devices/vsource.sym} 280 -160 0 0 {name=Vsvn value=0 savecurrent=false}
C {devices/lab_pin.sym} 280 -190 0 1 {name=p34 lab=inn}
C {devices/lab_pin.sym} 280 -130 0 1 {name=p35 lab=inn_v}
C {devices/vsource.sym} 640 -160 0 0 {name=Vvp value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 640 -190 0 1 {name=p36 lab=outp_v}
C {devices/lab_pin.sym} 640 -130 0 1 {name=p37 lab=0}
C {devices/vsource.sym} 760 -160 0 0 {name=Vvn value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 760 -190 0 1 {name=p38 lab=outn_v}
C {devices/lab_pin.sym} 760 -130 0 1 {name=p39 lab=0}
C {devices/vsource.sym} 640 40 0 0 {name=Vlin value=0 savecurrent=false}
C {devices/lab_pin.sym} 640 10 0 1 {name=p40 lab=inp}
C {devices/lab_pin.sym} 640 70 0 1 {name=p41 lab=lin}
C {devices/res.sym} 760 40 0 0 {name=Rlin value=10k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 760 10 0 1 {name=p42 lab=lin}
C {devices/lab_pin.sym} 760 70 0 1 {name=p43 lab=inn}
C {devices/code_shown.sym} -420 20 0 0 {name=control only_toplevel=false value="N1 vdd 0 inp_v inn_v outp_v outn_v itune_v dva
.model dva doublet_va

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Start every operating point from gmin stepping. A plain Newton start can swing the
* PTAT amplifier's loop until a res_xhigh_po body overflows or lands on its negative branch.
option noopiter
option reltol=1e-5

* The model takes the reference pair's columns of the sig testbench's files,
* so that the sig post-processing reads them unchanged.

* Gm and input currents under a differential drive
ac lin 1 100k 100k
let gdbl = i(Vdn) - i(Vdp)
let gref = i(Vvn) - i(Vvp)
wrdata sig_ac.txt gdbl gref
let vp = v(inp)
let vn = v(inn)
let pdbl = i(Vsdp)
let ndbl = i(Vsdn)
let pva = i(Vsvp)
let nva = i(Vsvn)
wrdata va_dm.txt vp vn pdbl ndbl pva nva
destroy all

* input currents under a common-mode drive
alter Vid ac = 0
alter Vcm ac = 1
ac lin 1 100k 100k
let vp = v(inp)
let vn = v(inn)
let pdbl = i(Vsdp)
let ndbl = i(Vsdn)
let pva = i(Vsvp)
let nva = i(Vsvn)
wrdata va_cm.txt vp vn pdbl ndbl pva nva
destroy all
alter Vcm ac = 0

* signature at 10 and 50 mV peak, then 1 dB steps across both 1-dB points
echo frequency = 100000 > sig.txt
echo periods = 3 >> sig.txt
echo points = 512 >> sig.txt
echo settle = 2 >> sig.txt
alter @Vid[sin] = [ 0 0.01 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vvn) - i(Vvp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_1.txt vid idbl iref ilin
destroy all
alter @Vid[sin] = [ 0 0.05 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vvn) - i(Vvp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_2.txt vid idbl iref ilin
destroy all
alter @Vid[sin] = [ 0 0.0794328 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vvn) - i(Vvp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_3.txt vid idbl iref ilin
destroy all
alter @Vid[sin] = [ 0 0.0891251 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vvn) - i(Vvp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_4.txt vid idbl iref ilin
destroy all
alter @Vid[sin] = [ 0 0.1 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vvn) - i(Vvp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_5.txt vid idbl iref ilin
destroy all
alter @Vid[sin] = [ 0 0.112202 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vvn) - i(Vvp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_6.txt vid idbl iref ilin
destroy all
alter @Vid[sin] = [ 0 0.125893 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vvn) - i(Vvp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_7.txt vid idbl iref ilin
destroy all
alter @Vid[sin] = [ 0 0.141254 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vvn) - i(Vvp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_8.txt vid idbl iref ilin
destroy all
alter @Vid[sin] = [ 0 0.158489 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vvn) - i(Vvp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_9.txt vid idbl iref ilin
destroy all
echo mismatch = 0 >> sig.txt
echo count = 9 >> sig.txt
.endc"}
