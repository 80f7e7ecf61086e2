v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {DC transfer of the doublet and the reference pair} -420 -560 0 0 0.4 0.4 {}
C {devices/vsource.sym} -400 -400 0 0 {name=Vdd value="dc \{vdd\} pwl(0 0 10u \{vdd\})" savecurrent=false}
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
C {tc_makeup.sym} -400 -160 0 0 {name=xpd}
C {devices/lab_pin.sym} -400 -220 0 1 {name=p37 lab=vdd}
C {devices/lab_pin.sym} -400 -100 0 1 {name=p38 lab=itune_d}
C {tc_makeup.sym} -280 -160 0 0 {name=xpr}
C {devices/lab_pin.sym} -280 -220 0 1 {name=p39 lab=vdd}
C {devices/lab_pin.sym} -280 -100 0 1 {name=p40 lab=itune_r}
C {ptat_model.sym} -400 160 0 0 {name=xpu}
C {devices/lab_pin.sym} -400 100 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} -400 220 0 1 {name=p42 lab=unit_ref}
C {devices/vsource.sym} -280 160 0 0 {name=Vunit value=0 savecurrent=false}
C {devices/lab_pin.sym} -280 130 0 1 {name=p43 lab=unit_ref}
C {devices/lab_pin.sym} -280 190 0 1 {name=p44 lab=0}
C {devices/bsource.sym} -160 160 0 0 {name=Btemp VAR=V FUNC=temper m=1}
C {devices/lab_pin.sym} -160 130 0 1 {name=p45 lab=temp}
C {devices/lab_pin.sym} -160 190 0 1 {name=p46 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MU1 L=0.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=pu1d lab=cm}
C {devices/lab_pin.sym} -20 160 0 0 {name=pu1g lab=cm}
C {devices/lab_pin.sym} 20 190 0 1 {name=pu1s lab=unit_s1}
C {devices/lab_pin.sym} 20 160 0 1 {name=pu1b lab=0}
C {devices/cccs.sym} 100 240 0 0 {name=Fu1 vnam=Vunit value="'0.5/19'"}
C {devices/lab_pin.sym} 100 210 0 1 {name=pf1p lab=unit_s1}
C {devices/lab_pin.sym} 100 270 0 1 {name=pf1n lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MU2 L=0.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=pu2d lab=cm}
C {devices/lab_pin.sym} 180 160 0 0 {name=pu2g lab=cm}
C {devices/lab_pin.sym} 220 190 0 1 {name=pu2s lab=unit_s2}
C {devices/lab_pin.sym} 220 160 0 1 {name=pu2b lab=0}
C {devices/cccs.sym} 300 240 0 0 {name=Fu2 vnam=Vunit value="'1/19'"}
C {devices/lab_pin.sym} 300 210 0 1 {name=pf2p lab=unit_s2}
C {devices/lab_pin.sym} 300 270 0 1 {name=pf2n lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MU3 L=0.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=pu3d lab=cm}
C {devices/lab_pin.sym} 380 160 0 0 {name=pu3g lab=cm}
C {devices/lab_pin.sym} 420 190 0 1 {name=pu3s lab=unit_s3}
C {devices/lab_pin.sym} 420 160 0 1 {name=pu3b lab=0}
C {devices/cccs.sym} 500 240 0 0 {name=Fu3 vnam=Vunit value="'2/19'"}
C {devices/lab_pin.sym} 500 210 0 1 {name=pf3p lab=unit_s3}
C {devices/lab_pin.sym} 500 270 0 1 {name=pf3n lab=0}
C {devices/code_shown.sym} -420 20 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Start every operating point from gmin stepping. A plain Newton start can swing the
* PTAT amplifier's loop until a res_xhigh_po body overflows or lands on its negative branch.
option noopiter

* Sweep on the sparse solver with no node shunt. The kit's res_xhigh_po body
* turns into a negative resistance above about 34 V across a segment, and Newton
* iterates can reach it. With a 1 Tohm shunt the sweep settled in 5 mismatch
* samples of 40 on states with gigavolts across a segment, and with
* KLU an iterate overflowed inside the model in one sample (doc/ptat.md).
option sparse
* step 0.5 mV in the long form
if const.long > 0.5
dc Vid -0.3 0.3 0.0005
else
dc Vid -0.3 0.3 0.002
end
let idbl = i(Vdn) - i(Vdp)
let iref = i(Vrn) - i(Vrp)
let sdbl = -(i(Vdp) + i(Vdn))
let sref = -(i(Vrp) + i(Vrn))
wrdata dc.txt idbl iref sdbl sref

* slope factor of a unit finger at 0.5, 1 and 2 times its share of the tail
op
let ut = 8.617333262e-5 * (v(temp) + 273.15)
let slope_low = @m.xmu1.msky130_fd_pr__nfet_01v8[id] / (@m.xmu1.msky130_fd_pr__nfet_01v8[gm] * ut)
let slope = @m.xmu2.msky130_fd_pr__nfet_01v8[id] / (@m.xmu2.msky130_fd_pr__nfet_01v8[gm] * ut)
let slope_high = @m.xmu3.msky130_fd_pr__nfet_01v8[id] / (@m.xmu3.msky130_fd_pr__nfet_01v8[gm] * ut)
echo unit_slope_low = $&slope_low
echo unit_slope = $&slope
echo unit_slope_high = $&slope_high
let current = @m.xmu2.msky130_fd_pr__nfet_01v8[id] * 1e6
echo unit_current_ua = $&current

* Gear's method, because the trapezoidal rule rings at the 0.2 us step on a stiff node of the
* PTAT amplifier, which read as a 1.2% ripple at ss_cold that a 5 ns step does not show
option method=gear
* state both tops start into from a 10 us supply ramp, which the post holds the sweep to
* (run last, because a sweep after a transient can start from its stale state)
tran 0.1u 40u 0 0.2u
let sdbl = -(i(Vdp) + i(Vdn))
let sref = -(i(Vrp) + i(Vrn))
wrdata start.txt sdbl sref
.endc"}
C {devices/code_shown.sym} 640 100 0 0 {name=long only_toplevel=false value="* long form for the datasheet, set with --at long=1
.param long = 0
.csparam long = \{long\}"}
