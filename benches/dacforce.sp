ashkip dacforce: flip points of the carry codes 128, 256, 512 and 768 in DAC-force mode
.include ../spice/ashkip.spice
.include ../spice/core.spice
.include ../spice/wireloads.spice
.include ../build/ctrl/ashkip_ctrl.spice
.include converter.spice

* code bits and input halves, written by ashkip_meas.stimulus
.include ../build/stim/dacforce.spice

vfull full_in 0 0
vforce force_in 0 {vdd}

.control
set num_threads=1
save v(vinp) v(vinn) v(xdut.xcore.topp) v(xdut.xcore.topn) v(xdut.trk) v(cmp_out)
tran 2n 79u
linearize
let vdiff = v(vinp) - v(vinn)
let topdiff = v(xdut.xcore.topn) - v(xdut.xcore.topp)
wrdata dacforce.txt vdiff topdiff v(xdut.trk) v(cmp_out)
.endc
.end
