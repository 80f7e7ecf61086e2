* VEB of the two pnp_05v5 sizes at one emitter current, ss, -40 C
.lib {kit}/libs.tech/combined/sky130.lib.spice ss
.temp -40
XQS 0 0 es sky130_fd_pr__pnp_05v5_W0p68L0p68
XQL 0 0 el sky130_fd_pr__pnp_05v5_W3p40L3p40
IS 0 es {current}
IL 0 el {current}
.control
set num_threads=1
op
let small = v(es)
let large = v(el)
echo veb_small = $&small
echo veb_large = $&large
.endc
.end
