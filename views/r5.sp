ashkip r5: carry flips in DAC-force mode, then the flip of 768 again with code 128 forced first
.include ../spice/ashkip.spice
.include ../spice/core.spice
.include ../build/core/wireloads.spice
.include ../spice/ashkip_ctrl_cosim.spice
.include ../benches/converter.spice
.include ../benches/output_loads.spice

* inputs, FULL, DACFORCE and code bits, written by ashkip_meas.views
.include ../build/views/r5.spice

.control
set num_threads=1
shell bash $ROOT/scripts/check_cosim.sh

* the settings of the co-simulated benches: KLU, Gear, reltol 1e-3, 10 ns ceiling, xtrtol 7
set xtrtol=7
option klu
option reltol=1e-3
option method=gear
save v(inp_in) v(inn_in) v(xdut.xcore.topp) v(xdut.xcore.topn) v(xdut.trk) v(cmp_out)
tran 2n 98.5u 0 10n
rusage trantime tranpoints
linearize
let vdiff = v(inp_in) - v(inn_in)
let topdiff = v(xdut.xcore.topn) - v(xdut.xcore.topp)
wrdata r5.txt vdiff topdiff v(xdut.trk) v(cmp_out)
.endc
.end
