v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Stand-in PTAT current for the unit fingers of the dc testbench} -300 -300 0 0 0.4 0.4 {}
T {10 uA at tt and 27 C, proportional to absolute temperature over the res_xhigh_po sheet resistance of the corner,
with the model card's tc1 and tc2 applied, which ngspice drops from the kit resistor itself} -300 -250 0 0 0.25 0.25 {}
C {devices/iopin.sym} -280 -120 0 0 {name=p1 lab=vdd}
C {devices/opin.sym} -280 -80 0 0 {name=p2 lab=out}
C {devices/bsource.sym} 0 -100 0 0 {name=Bptat VAR=I FUNC="'inominal * (temper + 273.15) / (tnominal + 273.15) * (rs_nominal / sw_sky130_fd_pr__res_xhigh_po_rs) * tcfactor(rs_nominal, tnominal) / tcfactor(sw_sky130_fd_pr__res_xhigh_po_rs, temper)'" m=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=p3 lab=vdd}
C {devices/lab_pin.sym} 0 -70 0 1 {name=p4 lab=out}
C {devices/code_shown.sym} -300 20 0 0 {name=constants only_toplevel=false value="
.param inominal = 10u
.param tnominal = 27
.param rs_nominal = 2000
.func tcfactor(rs, t) \{1 + (-1.47e-3 - 5e-7 * rs) * (t - 25) + 2.7e-6 * (t - 25) * (t - 25)\}
"}
