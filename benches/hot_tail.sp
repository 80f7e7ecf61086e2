* Hot tail headroom of gm_doublet at ss, 1.62 V, 125 C
* The kit's res_xhigh_po drops its temperature coefficient in ngspice, so the
* reference is stepped past the simulated tail to the 30 to 34 uA that the
* card's tc1 and tc2 imply at twice nominal.
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include @PDK@/libs.tech/combined/continuous/parameters_fet_ss.spice
.include @PDK@/libs.tech/combined/continuous/parameters_res_@RES@.spice
.include @PDK@/libs.tech/combined/continuous/parameters_cap_@CAP@.spice
.include @PDK@/libs.tech/combined/continuous/models_global.spice
.include @PDK@/libs.tech/combined/continuous/models_fet.spice
.include @PDK@/libs.tech/combined/continuous/models_resistors.spice
.include @PDK@/libs.tech/combined/continuous/models_capacitors.spice
.include @PDK@/libs.tech/combined/continuous/models_diodes.spice
.include @PDK@/libs.tech/combined/continuous/models_bjt.spice
.include @PDK@/libs.tech/combined/corners/ss.spice
.include @PDK@/libs.tech/combined/corners/ss/specialized_cells.spice
.include @PDK@/libs.tech/combined/rescap/@RESCAP@.spice
.include @PDK@/libs.tech/combined/rescap/@RESCAP@__lin.spice
.include ../../xschem/gm_doublet.spice
.temp 125

Vdd vdd 0 1.62
Vinp inp 0 1.2
Vinn inn 0 1.2
Vop outp 0 1.2
Von outn 0 1.2
It vdd iref 10u
x1 0 inp inn outp outn iref gm_doublet

.control
set num_threads=1
foreach target 10u 11.6u 15.2u 20u 23.2u 30.3u 34u
  alter It dc = $target
  op
  let tail_a = -i(Vop)
  let tail_b = -i(Von)
  echo "itune = $target  tail_a = $&tail_a  tail_b = $&tail_b  v(iref) = $&v(iref)  v(sa) = $&v(x1.sa)"
end
.endc
.end
