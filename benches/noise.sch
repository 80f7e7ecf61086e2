v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Input noise of the doublet and the reference pair at 1 MHz} -420 -560 0 0 0.4 0.4 {}
C {devices/vsource.sym} -400 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -430 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -400 -370 0 1 {name=p2 lab=0}
C {devices/vsource.sym} -300 -400 0 0 {name=Vcm value=1.2 savecurrent=false}
C {devices/lab_pin.sym} -300 -430 0 1 {name=p3 lab=cm}
C {devices/lab_pin.sym} -300 -370 0 1 {name=p4 lab=0}
C {devices/vsource.sym} -200 -400 0 0 {name=Vid value="dc 0 ac 1" savecurrent=false}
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
C {devices/bsource.sym} 640 40 0 0 {name=Bsd VAR=V FUNC="'i(Vdn) - i(Vdp)'" m=1}
C {devices/lab_pin.sym} 640 10 0 1 {name=p41 lab=sense_d}
C {devices/lab_pin.sym} 640 70 0 1 {name=p42 lab=0}
C {devices/bsource.sym} 760 40 0 0 {name=Bsr VAR=V FUNC="'i(Vrn) - i(Vrp)'" m=1}
C {devices/lab_pin.sym} 760 10 0 1 {name=p43 lab=sense_r}
C {devices/lab_pin.sym} 760 70 0 1 {name=p44 lab=0}
C {devices/code_shown.sym} -420 20 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Start every operating point from gmin stepping. A plain Newton start can swing the
* PTAT amplifier's loop until a res_xhigh_po body overflows or lands on its negative branch.
option noopiter

* KLU has no noise analysis in ngspice 45
option sparse

* log the tail drains and the reference nodes
op
print v(x1.x1.sa) v(x1.x1.sb) v(itune_d) v(x2.x1.s) v(itune_r)
destroy all

* input-referred density of each cell at 1 MHz, with every device's share
noise v(sense_d) Vid lin 1 1meg 1meg 1
setplot noise1
wrdata noise_dbl.txt all
destroy all
noise v(sense_r) Vid lin 1 1meg 1meg 1
setplot noise1
wrdata noise_ref.txt all
destroy all

* density of each cell from 1 kHz to 100 MHz in the long form
if const.long > 0.5
noise v(sense_d) Vid dec 20 1k 100meg
setplot noise1
wrdata density_dbl.txt inoise_spectrum onoise_spectrum
destroy all
noise v(sense_r) Vid dec 20 1k 100meg
setplot noise1
wrdata density_ref.txt inoise_spectrum onoise_spectrum
destroy all
end
.endc"}
C {devices/code_shown.sym} 900 0 0 0 {name=long only_toplevel=false value="* long form for the datasheet, set with --at long=1
.param long = 0
.csparam long = \{long\}"}
