v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Start-up of both tops after a 10 us supply ramp, and again after a dip of the supply to 0 V} -420 -560 0 0 0.4 0.4 {}
T {itune carries no current (Itd, Itr), so each tail runs on its own PTAT source alone. Inputs and outputs are held at 1.2 V.
At 300 us vdd falls to 0 V in 1 us, stays there 5 us and ramps back in 10 us, so the return is timed from 316 us.} -420 -520 0 0 0.25 0.25 {}
C {devices/vsource.sym} -400 -400 0 0 {name=Vdd value="pwl(0 0 10u \{vdd\} 300u \{vdd\} 301u 0 306u 0 316u \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -400 -430 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -400 -370 0 1 {name=p2 lab=0}
C {devices/vsource.sym} -500 -400 0 0 {name=Vddr value="pwl(0 0 10u \{vdd\} 300u \{vdd\} 301u 0 306u 0 316u \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -500 -430 0 1 {name=p94 lab=vdd_r}
C {devices/lab_pin.sym} -500 -370 0 1 {name=p95 lab=0}
C {devices/vsource.sym} -300 -400 0 0 {name=Vcm value=1.2 savecurrent=false}
C {devices/lab_pin.sym} -300 -430 0 1 {name=p3 lab=cm}
C {devices/lab_pin.sym} -300 -370 0 1 {name=p4 lab=0}
C {doublet.sym} 100 -400 0 0 {name=x1}
C {devices/lab_pin.sym} 100 -480 0 1 {name=p5 lab=vdd}
C {devices/lab_pin.sym} 100 -320 0 1 {name=p6 lab=0}
C {devices/lab_pin.sym} 20 -420 0 0 {name=p7 lab=cm}
C {devices/lab_pin.sym} 20 -400 0 0 {name=p8 lab=cm}
C {devices/lab_pin.sym} 180 -420 0 1 {name=p9 lab=outp_d}
C {devices/lab_pin.sym} 180 -400 0 1 {name=p10 lab=outn_d}
C {devices/lab_pin.sym} 20 -360 0 0 {name=p11 lab=itune_d}
C {refpair.sym} 400 -400 0 0 {name=x2}
C {devices/lab_pin.sym} 400 -480 0 1 {name=p12 lab=vdd_r}
C {devices/lab_pin.sym} 400 -320 0 1 {name=p13 lab=0}
C {devices/lab_pin.sym} 320 -420 0 0 {name=p14 lab=cm}
C {devices/lab_pin.sym} 320 -400 0 0 {name=p15 lab=cm}
C {devices/lab_pin.sym} 480 -420 0 1 {name=p16 lab=outp_r}
C {devices/lab_pin.sym} 480 -400 0 1 {name=p17 lab=outn_r}
C {devices/lab_pin.sym} 320 -360 0 0 {name=p18 lab=itune_r}
C {devices/vsource.sym} 640 -400 0 0 {name=Vdp value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 640 -430 0 1 {name=p19 lab=outp_d}
C {devices/lab_pin.sym} 640 -370 0 1 {name=p20 lab=0}
C {devices/vsource.sym} 760 -400 0 0 {name=Vdn value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 760 -430 0 1 {name=p21 lab=outn_d}
C {devices/lab_pin.sym} 760 -370 0 1 {name=p22 lab=0}
C {devices/vsource.sym} 880 -400 0 0 {name=Vrp value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 880 -430 0 1 {name=p23 lab=outp_r}
C {devices/lab_pin.sym} 880 -370 0 1 {name=p24 lab=0}
C {devices/vsource.sym} 1000 -400 0 0 {name=Vrn value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=p25 lab=outn_r}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=p26 lab=0}
C {devices/bsource.sym} -400 -160 0 0 {name=Bnominal VAR=V FUNC="'10u * (temper + 273.15) / 300.15 * 2000 / sw_sky130_fd_pr__res_xhigh_po_rs'" m=1}
C {devices/lab_pin.sym} -400 -190 0 1 {name=p27 lab=nominal}
C {devices/lab_pin.sym} -400 -130 0 1 {name=p28 lab=0}
C {devices/isource.sym} -280 -160 0 0 {name=Itd value=0}
C {devices/lab_pin.sym} -280 -190 0 1 {name=p90 lab=vdd}
C {devices/lab_pin.sym} -280 -130 0 1 {name=p91 lab=itune_d}
C {devices/isource.sym} -160 -160 0 0 {name=Itr value=0}
C {devices/lab_pin.sym} -160 -190 0 1 {name=p92 lab=vdd_r}
C {devices/lab_pin.sym} -160 -130 0 1 {name=p93 lab=itune_r}
C {devices/code_shown.sym} -420 20 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Start every operating point from gmin stepping. A plain Newton start can swing the
* PTAT amplifier's loop until a res_xhigh_po body overflows or lands on its negative branch.
option noopiter

* Gear's method, because the trapezoidal rule rings at the 0.2 us step on a stiff node of the
* PTAT amplifier, which read as a 1.2% ripple at ss_cold that a 5 ns step does not show
option method=gear
* Ramp on the sparse solver, settle to 300 us, dip and settle again to 616 us. Under KLU a Newton iterate of
* the operating point at ss, -40 C and low passives overflowed inside the kit's
* res_xhigh_po body, and that error line voided the run (doc/crossings.md).
option sparse
tran 0.1u 616u 0 0.2u
let idbl = -(i(Vdp) + i(Vdn)) / 2
let iref = -(i(Vrp) + i(Vrn)) / 2
let nominal = v(nominal)
wrdata startup.txt idbl iref nominal

* supply current of each top at the end of the run
let last = length(time) - 1
let supply_d = -i(Vdd)[last] * 1e6
let supply_r = -i(Vddr)[last] * 1e6
echo supply_doublet_ua = $&supply_d
echo supply_refpair_ua = $&supply_r
.endc"}
