ashkip gates, control as kit transistors: reset, FULL for one frame, two forced frames, then normal conversion
.include ../spice/ashkip.spice
.include ../spice/core.spice
.include ../build/core/wireloads.spice
.include ../build/ctrl/ashkip_ctrl.spice
.include ../benches/converter.spice
.include ../benches/output_loads.spice

* inputs, FULL, DACFORCE and code bits, written by ashkip_meas.views
.include ../build/views/gates.spice

.control
set num_threads=1

* KLU, Gear, reltol 1e-3, 10 ns ceiling and chgtol 1e-16, which the kit flip-flops need
option klu
option reltol=1e-3 chgtol=1e-16
option method=gear
save v(inp_in) v(inn_in) v(xdut.trk) v(eoc) v(win) v(cmp_out) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(xdut.xctrl.cycle_0) v(xdut.xctrl.cycle_1) v(xdut.xctrl.cycle_2) v(xdut.xctrl.cycle_3)
tran 5n 79u 0 10n
rusage trantime tranpoints
linearize
let vdiff = v(inp_in) - v(inn_in)
wrdata gates.txt vdiff v(xdut.trk) v(eoc) v(win) v(cmp_out) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
wrdata counter.txt v(xdut.trk) v(xdut.xctrl.cycle_0) v(xdut.xctrl.cycle_1) v(xdut.xctrl.cycle_2)
+ v(xdut.xctrl.cycle_3)
.endc
.end
