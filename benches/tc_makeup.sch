v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Make-up current for the resistor temperature coefficient that ngspice drops} -300 -300 0 0 0.4 0.4 {}
T {The PTAT resistor is one res_xhigh_po segment in series with six res_high_po. ngspice drops the card's tc1 and tc2
of the res_xhigh_po body and applies those of the res_high_po body, so the source in the top gives the current of a
composite whose res_xhigh_po part is held at its 25 C value. This source adds the difference that the res_xhigh_po
card's coefficients make, estimated from 10 uA at tt and 27 C scaled with absolute temperature over the composite as
ngspice sees it at the corner. The part values are the kit's at tt: the res_xhigh_po_0p69 segment of L = 0.52 um at 25 C,
and the six res_high_po_0p35 heads and bodies of L = 2.35 um from the card's equations, the bodies at their 30 C.} -300 -250 0 0 0.25 0.25 {}
C {devices/iopin.sym} -280 -120 0 0 {name=p1 lab=vdd}
C {devices/opin.sym} -280 -80 0 0 {name=p2 lab=out}
C {devices/bsource.sym} 0 -100 0 0 {name=Bmakeup VAR=I FUNC="'inominal * (temper + 273.15) / (tnominal + 273.15) * rnominal * (1 / rcard(temper) - 1 / rsim(temper))'" m=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=p3 lab=vdd}
C {devices/lab_pin.sym} 0 -70 0 1 {name=p4 lab=out}
C {devices/code_shown.sym} -300 80 0 0 {name=constants only_toplevel=false value="
.param inominal = 10u
.param tnominal = 27
.param rx_ohm = 1635.8
.param rh_head_ohm = 4305.4
.param rh_body_ohm = 15527.0
.func xfactor(t) \{1 + (-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs) * (t - 25) + 2.7e-6 * (t - 25) * (t - 25)\}
.func hfactor(t) \{1 + tc1sky130_fd_pr__res_generic_pobody * (t - 30) + tc2sky130_fd_pr__res_generic_pobody * (t - 30) * (t - 30)\}
.func rhigh(t) \{rh_head_ohm * sw_poly_head_res + rh_body_ohm * sw_sky130_fd_pr__res_high_po_rs / 325 * hfactor(t)\}
.param rxhigh = \{rx_ohm * sw_sky130_fd_pr__res_xhigh_po_rs / 2000\}
.param rnominal = \{rx_ohm + rh_head_ohm + rh_body_ohm * hfactor(tnominal)\}
.func rsim(t) \{rxhigh + rhigh(t)\}
.func rcard(t) \{rxhigh * xfactor(t) + rhigh(t)\}
"}
