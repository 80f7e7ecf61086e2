v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Gm of the doublet over temperature} -420 -560 0 0 0.4 0.4 {}
T {itune carries no current (Itune), so the tails run on the PTAT source alone, whose res_xhigh_po loses its
temperature coefficient in ngspice. make drift gives the figure with the coefficient.} -420 -520 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 480 -420 0 1 {name=p19 lab=outp}
C {devices/lab_pin.sym} 480 -400 0 1 {name=p20 lab=outn}
C {devices/lab_pin.sym} 320 -360 0 0 {name=p21 lab=itune}
C {devices/vsource.sym} 640 -400 0 0 {name=Vdp value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 640 -430 0 1 {name=p22 lab=outp}
C {devices/lab_pin.sym} 640 -370 0 1 {name=p23 lab=0}
C {devices/vsource.sym} 760 -400 0 0 {name=Vdn value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 760 -430 0 1 {name=p24 lab=outn}
C {devices/lab_pin.sym} 760 -370 0 1 {name=p25 lab=0}
C {devices/bsource.sym} 880 -400 0 0 {name=Btemp VAR=V FUNC=temper m=1}
C {devices/lab_pin.sym} 880 -430 0 1 {name=p26 lab=temp}
C {devices/lab_pin.sym} 880 -370 0 1 {name=p27 lab=0}
C {devices/isource.sym} 1000 -400 0 0 {name=Itune value=0}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=p28 lab=vdd}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=p29 lab=itune}
C {devices/code_shown.sym} -420 -260 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Start every operating point from gmin stepping. A plain Newton start can swing the
* PTAT amplifier's loop until a res_xhigh_po body overflows or lands on its negative branch.
option noopiter

* Sparse solver with no node shunt, as in the dc testbench, because Newton
* iterates can reach the negative-resistance branch of the res_xhigh_po body
option sparse

* Gm and tail sum at zero input at each temperature. option temp holds for every
* analysis after it, ahead of the header's .temp, and the celsius column records it
foreach t -40 0 27 85 125
option temp=$t
dc Vid -1m 1m 1m
let idiff = i(Vdn) - i(Vdp)
let tail = -(i(Vdp) + i(Vdn))
let celsius = v(temp)
wrdata sweep_\{$t\}.txt idiff tail celsius
destroy all
end

* Gear's method, because the trapezoidal rule rings at the 0.2 us step on a stiff node of the
* PTAT amplifier, which read as a 1.2% ripple at ss_cold that a 5 ns step does not show
option method=gear
* state the loop starts into from a 10 us supply ramp at each temperature
* (after every sweep, because a sweep after a transient can start from its stale state)
foreach t -40 0 27 85 125
option temp=$t
tran 0.1u 40u 0 0.2u
let tail = -(i(Vdp) + i(Vdn))
let celsius = v(temp)
wrdata start_\{$t\}.txt tail celsius
destroy all
end
.endc"}
