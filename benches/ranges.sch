v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Input common-mode range and output compliance of the doublet} -420 -560 0 0 0.4 0.4 {}
T {Vsup measures the cell's own supply current. Both outputs are held by Vout through the meters Vop and Von.} -420 -520 0 0 0.25 0.25 {}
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
C {devices/vsource.sym} 260 -560 0 0 {name=Vsup value=0 savecurrent=false}
C {devices/lab_pin.sym} 260 -590 0 1 {name=p15 lab=vdd}
C {devices/lab_pin.sym} 260 -530 0 1 {name=p16 lab=vdd_cell}
C {doublet.sym} 400 -400 0 0 {name=x1}
C {devices/lab_pin.sym} 400 -480 0 1 {name=p17 lab=vdd_cell}
C {devices/lab_pin.sym} 400 -320 0 1 {name=p18 lab=0}
C {devices/lab_pin.sym} 320 -420 0 0 {name=p19 lab=inp}
C {devices/lab_pin.sym} 320 -400 0 0 {name=p20 lab=inn}
C {devices/lab_pin.sym} 480 -420 0 1 {name=p21 lab=outp}
C {devices/lab_pin.sym} 480 -400 0 1 {name=p22 lab=outn}
C {devices/lab_pin.sym} 320 -360 0 0 {name=p23 lab=itune}
C {devices/vsource.sym} 640 -400 0 0 {name=Vop value=0 savecurrent=false}
C {devices/lab_pin.sym} 640 -430 0 1 {name=p24 lab=outp}
C {devices/lab_pin.sym} 640 -370 0 1 {name=p25 lab=out}
C {devices/vsource.sym} 760 -400 0 0 {name=Von value=0 savecurrent=false}
C {devices/lab_pin.sym} 760 -430 0 1 {name=p26 lab=outn}
C {devices/lab_pin.sym} 760 -370 0 1 {name=p27 lab=out}
C {devices/vsource.sym} 880 -400 0 0 {name=Vout value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 880 -430 0 1 {name=p28 lab=out}
C {devices/lab_pin.sym} 880 -370 0 1 {name=p29 lab=0}
C {tc_makeup.sym} -400 -160 0 0 {name=xpd}
C {devices/lab_pin.sym} -400 -220 0 1 {name=p30 lab=vdd}
C {devices/lab_pin.sym} -400 -100 0 1 {name=p31 lab=itune}
C {devices/code_shown.sym} -420 20 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Start every operating point from gmin stepping. A plain Newton start can swing the
* PTAT amplifier's loop until a res_xhigh_po body overflows or lands on its negative branch.
option noopiter

* Sweep on the sparse solver with no node shunt, for the reason given in the dc testbench
option sparse

* input common mode at -1 mV and +1 mV differential input, outputs at 1.2 V
alter Vid dc = -0.001
dc Vcm 0.3 2 0.01
let vid = v(inp) - v(inn)
let idbl = i(Von) - i(Vop)
let sdbl = -(i(Vop) + i(Von))
let supply = v(vdd)
let isup = i(Vsup)
let source = v(x1.x1.sa)
wrdata cm_neg.txt vid idbl sdbl supply isup source
destroy all
alter Vid dc = 0.001
dc Vcm 0.3 2 0.01
let vid = v(inp) - v(inn)
let idbl = i(Von) - i(Vop)
let sdbl = -(i(Vop) + i(Von))
let supply = v(vdd)
let isup = i(Vsup)
let source = v(x1.x1.sa)
wrdata cm_pos.txt vid idbl sdbl supply isup source
destroy all

* output voltage at 10 mV differential input and a 1.2 V common mode
alter Vcm dc = 1.2
alter Vid dc = 0.01
dc Vout 0.3 2 0.01
let vid = v(inp) - v(inn)
let idbl = i(Von) - i(Vop)
let sdbl = -(i(Vop) + i(Von))
let supply = v(vdd)
let isup = i(Vsup)
let source = v(x1.x1.sa)
wrdata out.txt vid idbl sdbl supply isup source
destroy all

* Gear's method, because the trapezoidal rule rings at the 0.2 us step on a stiff node of the
* PTAT amplifier, which read as a 1.2% ripple at ss_cold that a 5 ns step does not show
option method=gear
* state the cell starts into from a 10 us supply ramp, which the post holds both sweeps to
* (run last, because a sweep after a transient can start from its stale state)
alter Vid dc = 0
alter Vout dc = 1.2
tran 0.1u 40u 0 0.2u
let sdbl = -(i(Vop) + i(Von))
wrdata start.txt sdbl
.endc"}
