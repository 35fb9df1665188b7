ashkip quiet: a slow ramp with QUIET high, narrow frames, then a step beyond the narrow window
.include ../spice/ashkip.spice
.include ../spice/core.spice
.include ../build/core/wireloads.spice
.include ../spice/ashkip_ctrl_cosim.spice
.include converter.spice
.include output_caps.spice

* The ramp rises 1 LSB a frame with every sample mid-code, so the frames read 300, 301 (6-bit),
* 302, 303 (narrow) and 304. A +24 LSB step 20 ns after frame 4 samples puts narrow frame 5 beyond
* its window [296, 311], so it must read 311 with OVR, and full frame 6 must read 330.
.param frame={12*period} lsb={(vrefp-vrefn)/512}
.param sample0={first_edge+1.5*period} start_lsb={300-511.5}
.param slope={lsb/frame} step={24*lsb} step_on={first_edge+4*frame+1.5*period+20n} stop=69.5u
.param start_v={(start_lsb-sample0/frame)*lsb} stop_v={start_v+slope*stop}
vinp_pwl inp_in 0 PWL(0 {vcm+start_v/2} {step_on} {vcm+(start_v+slope*step_on)/2}
+ {step_on+2n} {vcm+(start_v+slope*(step_on+2n)+step)/2} {stop} {vcm+(stop_v+step)/2})
vinn_pwl inn_in 0 PWL(0 {vcm-start_v/2} {step_on} {vcm-(start_v+slope*step_on)/2}
+ {step_on+2n} {vcm-(start_v+slope*(step_on+2n)+step)/2} {stop} {vcm-(stop_v+step)/2})

vfull full_in 0 0
vquiet quiet_in 0 {vdd}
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

* KLU, trapezoidal integration, reltol 1e-3 and a 10 ns step ceiling, with ngspice's own
* truncation tolerance for XSPICE devices, as in the dc bench
option klu
option reltol=1e-3
option method=trap
save v(inp_in) v(inn_in) v(xdut.trk) v(eoc) v(win) v(ovr) v(narrow) i(vdda) v(dout0) v(dout1) v(dout2)
+ v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 5n 69.5u 0 10n
rusage trantime
let vdiff = v(inp_in) - v(inn_in)
* VDDA charge integrated before linearize, as in the conv bench
let q_vdda = integ(-i(vdda))
wrdata quiet_supply.txt q_vdda v(xdut.trk)
linearize
wrdata quiet.txt vdiff v(xdut.trk) v(eoc) v(win) v(ovr) v(narrow) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
