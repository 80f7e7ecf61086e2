v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Harmonic signature of the doublet and the reference pair at 100 kHz} -420 -560 0 0 0.4 0.4 {}
C {devices/vsource.sym} -400 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -430 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -400 -370 0 1 {name=p2 lab=0}
C {devices/vsource.sym} -300 -400 0 0 {name=Vcm value=1.2 savecurrent=false}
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
C {tc_makeup.sym} -400 -160 0 0 {name=xpd}
C {devices/lab_pin.sym} -400 -220 0 1 {name=p37 lab=vdd}
C {devices/lab_pin.sym} -400 -100 0 1 {name=p38 lab=itune_d}
C {tc_makeup.sym} -280 -160 0 0 {name=xpr}
C {devices/lab_pin.sym} -280 -220 0 1 {name=p39 lab=vdd}
C {devices/lab_pin.sym} -280 -100 0 1 {name=p40 lab=itune_r}
C {devices/vsource.sym} 640 40 0 0 {name=Vlin value=0 savecurrent=false}
C {devices/lab_pin.sym} 640 10 0 1 {name=p41 lab=inp}
C {devices/lab_pin.sym} 640 70 0 1 {name=p42 lab=lin}
C {devices/res.sym} 760 40 0 0 {name=Rlin value=10k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 760 10 0 1 {name=p43 lab=lin}
C {devices/lab_pin.sym} 760 70 0 1 {name=p44 lab=inn}
C {devices/res.sym} 880 40 0 0 {name=Rmm value="'1 + MC_MM_SWITCH'" footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 880 10 0 1 {name=p45 lab=mm}
C {devices/lab_pin.sym} 880 70 0 1 {name=p46 lab=0}
C {devices/code_shown.sym} -420 20 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Start every operating point from gmin stepping. A plain Newton start can swing the
* PTAT amplifier's loop until a res_xhigh_po body overflows or lands on its negative branch.
option noopiter
option reltol=1e-5

* small-signal Gm and the mismatch switch
ac lin 1 100k 100k
let gdbl = i(Vdn) - i(Vdp)
let gref = i(Vrn) - i(Vrp)
wrdata sig_ac.txt gdbl gref
setplot const
let mismatch = @Rmm[resistance] - 1
destroy all

* signature at 10 mV peak, then the compression amplitudes
echo frequency = 100000 > sig.txt
echo periods = 3 >> sig.txt
echo points = 512 >> sig.txt
echo settle = 2 >> sig.txt
alter @Vid[sin] = [ 0 0.01 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vrn) - i(Vrp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_1.txt vid idbl iref ilin
destroy all
if const.mismatch > 0.5
echo mismatch = 1 >> sig.txt
echo count = 1 >> sig.txt
else
if const.long > 0.5
* the tutorial's -50 dBV test level, then 1 dB steps from -39 to -10 dBV in the long form
set index = 2
foreach amplitude 0.00316228 0.0112202 0.0125893 0.0141254 0.0158489 0.0177828 0.0199526 0.0223872 0.0251189 0.0281838 0.0316228 0.0354813 0.0398107 0.0446684 0.0501187 0.0562341 0.0630957 0.0707946 0.0794328 0.0891251 0.1 0.112202 0.125893 0.141254 0.158489 0.177828 0.199526 0.223872 0.251189 0.281838 0.316228
alter @Vid[sin] = [ 0 $amplitude 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vrn) - i(Vrp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_\{$index\}.txt vid idbl iref ilin
destroy all
let next = $index + 1
set index = $&next
end
echo mismatch = 0 >> sig.txt
echo count = 32 >> sig.txt
echo long = 1 >> sig.txt
else
alter @Vid[sin] = [ 0 0.0375837 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vrn) - i(Vrp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_2.txt vid idbl iref ilin
destroy all
alter @Vid[sin] = [ 0 0.05 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vrn) - i(Vrp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_3.txt vid idbl iref ilin
destroy all
alter @Vid[sin] = [ 0 0.0630957 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vrn) - i(Vrp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_4.txt vid idbl iref ilin
destroy all
alter @Vid[sin] = [ 0 0.0794328 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vrn) - i(Vrp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_5.txt vid idbl iref ilin
destroy all
alter @Vid[sin] = [ 0 0.1 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vrn) - i(Vrp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_6.txt vid idbl iref ilin
destroy all
alter @Vid[sin] = [ 0 0.129718 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vrn) - i(Vrp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_7.txt vid idbl iref ilin
destroy all
alter @Vid[sin] = [ 0 0.16788 100k ]
tran 5.859375e-08 5e-05 2e-05 5.859375e-08
let vid = v(inp) - v(inn)
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vrn) - i(Vrp)
let ilin = i(Vlin)
linearize vid idbl iref ilin
wrdata sig_8.txt vid idbl iref ilin
destroy all
echo mismatch = 0 >> sig.txt
echo count = 8 >> sig.txt
end
end
.endc"}
C {devices/code_shown.sym} 1000 0 0 0 {name=long only_toplevel=false value="* long form for the datasheet, set with --at long=1
.param long = 0
.csparam long = \{long\}"}
