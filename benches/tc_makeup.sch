v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Make-up current for the resistor temperature coefficient that ngspice drops} -300 -300 0 0 0.4 0.4 {}
T {The kit's res_xhigh_po simulates without its card's tc1 and tc2, so the PTAT source in the top gives the current of a
resistor held at its 25 C value. This source adds the difference that the card's coefficients make, estimated from
10 uA at tt and 27 C scaled with absolute temperature over the corner's sheet resistance.} -300 -250 0 0 0.25 0.25 {}
C {devices/iopin.sym} -280 -120 0 0 {name=p1 lab=vdd}
C {devices/opin.sym} -280 -80 0 0 {name=p2 lab=out}
C {devices/bsource.sym} 0 -100 0 0 {name=Bmakeup VAR=I FUNC="'inominal * (temper + 273.15) / (tnominal + 273.15) * (rs_nominal / sw_sky130_fd_pr__res_xhigh_po_rs) * (1 / tcfactor(sw_sky130_fd_pr__res_xhigh_po_rs, temper) - 1)'" m=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=p3 lab=vdd}
C {devices/lab_pin.sym} 0 -70 0 1 {name=p4 lab=out}
C {devices/code_shown.sym} -300 20 0 0 {name=constants only_toplevel=false value="
.param inominal = 10u
.param tnominal = 27
.param rs_nominal = 2000
.func tcfactor(rs, t) \{1 + (-1.47e-3 - 5e-7 * rs) * (t - 25) + 2.7e-6 * (t - 25) * (t - 25)\}
"}
