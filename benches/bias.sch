v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Gm per tail current of the doublet over a 4:1 tail range} -420 -560 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} 640 -400 0 0 {name=Vdp value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 640 -430 0 1 {name=p29 lab=outp_d}
C {devices/lab_pin.sym} 640 -370 0 1 {name=p30 lab=0}
C {devices/vsource.sym} 760 -400 0 0 {name=Vdn value=1.2 savecurrent=false}
C {devices/lab_pin.sym} 760 -430 0 1 {name=p31 lab=outn_d}
C {devices/lab_pin.sym} 760 -370 0 1 {name=p32 lab=0}
C {tc_makeup.sym} -400 -160 0 0 {name=xpd}
C {devices/lab_pin.sym} -400 -220 0 1 {name=p37 lab=vdd}
C {devices/lab_pin.sym} -400 -100 0 1 {name=p38 lab=itune_d}
C {devices/isource.sym} -280 -160 0 0 {name=Itune value="dc 0"}
C {devices/lab_pin.sym} -280 -190 0 1 {name=p39 lab=vdd}
C {devices/lab_pin.sym} -280 -130 0 1 {name=p40 lab=itune_d}
C {devices/code_shown.sym} -420 20 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
* Start every operating point from gmin stepping. A plain Newton start can swing the
* PTAT amplifier's loop until a res_xhigh_po body overflows or lands on its negative branch.
option noopiter

* nominal tail and the itune bounds
op
let tail = -(i(Vdp) + i(Vdn)) / 2
set nominal = "$&tail"
let low = -0.9 * $nominal
let high = 4 * $nominal
set low = "$&low"
set high = "$&high"
echo nominal_tail = $nominal > bias.txt
echo itune_low = $low >> bias.txt
echo itune_high = $high >> bias.txt
echo max_steps = 24 >> bias.txt
echo ratio target itune tail gm steps >> bias.txt
print v(x1.x1.sa) v(x1.x1.sb) v(itune_d)
destroy all

* bisect itune for each tail, then a small differential sweep for Gm
foreach ratio 0.5 0.71 1 1.41 2
let target = $ratio * $nominal
set target = "$&target"
set below = "$low"
set above = "$high"
set steps = 0
repeat 24
let itune = ($below + $above) / 2
set itune = "$&itune"
alter Itune dc = $itune
op
let tail = -(i(Vdp) + i(Vdn)) / 2
set tail = "$&tail"
let count = $steps + 1
set steps = "$&count"
let error = abs(tail / $target - 1)
if error < 0.005
destroy all
break
end
if tail < $target
set below = "$itune"
else
set above = "$itune"
end
destroy all
end
op
print v(x1.x1.sa) v(x1.x1.sb) v(itune_d)
dc Vid -1m 1m 1m
let idbl = i(Vdn) - i(Vdp)
let gm = (idbl[2] - idbl[0]) / 2m
echo $ratio $target $itune $tail $&gm $steps >> bias.txt
destroy all
end
.endc"}
