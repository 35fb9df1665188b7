ashkip dacforce: flip points of the carry codes 128, 256, 512 and 768 in DAC-force mode
.include ../spice/ashkip.spice
.include ../spice/core.spice
.include ../spice/wireloads.spice
.include ../spice/ashkip_ctrl_cosim.spice
.include converter.spice

* code bits and input halves, written by ashkip_meas.stimulus
.include ../build/stim/dacforce.spice

vfull full_in 0 0
vquiet quiet_in 0 0
vforce force_in 0 {vdd}

.control
set num_threads=1
shell bash $ROOT/scripts/check_cosim.sh

* KLU, Gear, reltol 1e-3 and a 10 ns step ceiling. KLU stays out of [spice] as it breaks .noise.
* xtrtol 7 keeps the truncation tolerance that ngspice lowers to 1 for XSPICE devices.
set xtrtol=7
option klu
option reltol=1e-3
option method=gear
save v(inp_in) v(inn_in) v(xdut.xcore.topp) v(xdut.xcore.topn) v(xdut.trk) v(cmp_out)
tran 2n 79u 0 10n
linearize
* input at the source, ahead of the 1 kOhm, because the pins carry the switches' kickback
let vdiff = v(inp_in) - v(inn_in)
let topdiff = v(xdut.xcore.topn) - v(xdut.xcore.topp)
wrdata dacforce.txt vdiff topdiff v(xdut.trk) v(cmp_out)
.endc
.end
