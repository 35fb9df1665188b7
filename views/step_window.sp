ashkip step_window: a full-scale input step landing just before the sample of a windowed frame
.include ../spice/ashkip.spice
.include ../spice/core.spice
.include ../build/core/wireloads.spice
.include ../spice/ashkip_ctrl_cosim.spice
.include ../benches/converter.spice
.include ../benches/output_loads.spice

* step_from and step_to are codes from the command line (--at); each input sits mid-code
.param frame={12*period} lsb={(vrefp-vrefn)/512}
.param from_half={(step_from-511.5)*lsb/2} to_half={(step_to-511.5)*lsb/2}

* Windowed frame 3 samples at the falling edge of its cycle 1, 600 ns after the step. Its DAC
* still holds the window of the old code, so the top plates are driven far past the rails.
.param step_at={first_edge+3*frame+0.75*period}
vinp_pwl inp_in 0 PWL(0 {vcm+from_half} {step_at} {vcm+from_half} {step_at+2n} {vcm+to_half})
vinn_pwl inn_in 0 PWL(0 {vcm-from_half} {step_at} {vcm-from_half} {step_at+2n} {vcm-to_half})

vfull full_in 0 0
vquiet quiet_in 0 0
vforce force_in 0 0
vcode0 code_in0 0 0
vcode1 code_in1 0 0
vcode2 code_in2 0 0
vcode3 code_in3 0 0
vcode4 code_in4 0 0
vcode5 code_in5 0 0
vcode6 code_in6 0 0
vcode7 code_in7 0 0
vcode8 code_in8 0 0
vcode9 code_in9 0 0

.control
set num_threads=1
shell bash $ROOT/scripts/check_cosim.sh

* the settings of the co-simulated benches: KLU, Gear, reltol 1e-3 and a 10 ns ceiling
option klu
option reltol=1e-3
option method=gear
save v(inp_in) v(inn_in) v(xdut.trk) v(eoc) v(win) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(dout8) v(dout9) v(xdut.xcore.topp) v(xdut.xcore.topn)
tran 5n 50.5u 0 10n
rusage trantime
wrdata step_plates.txt v(xdut.xcore.topp) v(xdut.xcore.topn) v(xdut.trk)
linearize
let vdiff = v(inp_in) - v(inn_in)
wrdata step.txt vdiff v(xdut.trk) v(eoc) v(win) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
