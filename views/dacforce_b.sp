ashkip dacforce, control as kit transistors, setting B: sparse, trapezoidal, reltol 1e-4, 0.2 ns ceiling
.include ../spice/ashkip.spice
.include ../spice/core.spice
.include ../build/core/wireloads.spice
.include ../build/ctrl/ashkip_ctrl.spice
.include ../benches/converter.spice
.include ../benches/output_loads.spice

* code bits and input halves, written by ashkip_meas.stimulus
.include ../build/stim/dacforce.spice

vfull full_in 0 0
vquiet quiet_in 0 0
vforce force_in 0 {vdd}

.control
set num_threads=1

* chgtol stays at its default so that nothing is shared with setting A but the circuit.
* Only the first four frames are run, because the 0.2 ns ceiling costs many times setting A's time.
option sparse
option reltol=1e-4
option method=trap
save v(inp_in) v(inn_in) v(xdut.xcore.topp) v(xdut.xcore.topn) v(xdut.trk) v(cmp_out)
+ v(xdut.xctrl.cycle_0) v(xdut.xctrl.cycle_1) v(xdut.xctrl.cycle_2) v(xdut.xctrl.cycle_3)
tran 1n 40.5u 0 0.2n
rusage trantime tranpoints
linearize
let vdiff = v(inp_in) - v(inn_in)
let topdiff = v(xdut.xcore.topn) - v(xdut.xcore.topp)
wrdata dacforce.txt vdiff topdiff v(xdut.trk) v(cmp_out)
wrdata counter.txt v(xdut.trk) v(xdut.xctrl.cycle_0) v(xdut.xctrl.cycle_1) v(xdut.xctrl.cycle_2)
+ v(xdut.xctrl.cycle_3)
.endc
.end
