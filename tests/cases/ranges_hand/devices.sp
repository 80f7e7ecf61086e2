* unit finger against common mode and 6/8 um tail against drain voltage, tt, 27 C
.lib {kit}/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vg g 0 1.2
Vd d 0 1.2
Iu s 0 {unit_current}
XMU d g s 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Ir 0 ref {tail_current}
XM0 ref ref 0 0 sky130_fd_pr__nfet_01v8 L=8 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vt t 0 0.6
XMT t ref 0 0 sky130_fd_pr__nfet_01v8 L=8 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @m.xmu.msky130_fd_pr__nfet_01v8[gm]
dc Vg 0.9 1.6 0.005
let source = v(s)
let gm = @m.xmu.msky130_fd_pr__nfet_01v8[gm]
wrdata unit.txt source gm
destroy all
dc Vt 0.2 1.2 0.005
let tail = -i(Vt)
wrdata tail.txt tail
.endc
.end
