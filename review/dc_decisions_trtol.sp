ashkip dc decisions: the same run with the default truncation tolerance for XSPICE devices
.include ../spice/ashkip.spice
.include ../spice/core.spice
.include ../build/core/wireloads.spice
.include ../spice/ashkip_ctrl_cosim.spice
.include ../benches/converter.spice
.include ../benches/output_loads.spice

.param frame={12*period} lsb={(vrefp-vrefn)/512}
.param d5={(5-511.5)*lsb/2} d301={(301-511.5)*lsb/2} d722={(722-511.5)*lsb/2} d1018={(1018-511.5)*lsb/2}
.param d150={(150-511.5)*lsb/2} d860={(860-511.5)*lsb/2}

* frames 0 to 7: each code full, then windowed; frame 8: code 150 full; frame 9 would be windowed,
* but FULL is high at its cycle 0 and its input, code 860, lies far outside the window of 150
* each input moves in cycle 3 of a frame, after that frame's sample
.param move1={first_edge+1*frame+3*period} move2={first_edge+3*frame+3*period}
.param move3={first_edge+5*frame+3*period} move4={first_edge+7*frame+3*period}
.param move5={first_edge+8*frame+3*period} full_on={first_edge+8*frame+6*period}
vinp_pwl inp_in 0 PWL(0 {vcm+d5} {move1} {vcm+d5} {move1+100n} {vcm+d301} {move2} {vcm+d301}
+ {move2+100n} {vcm+d722} {move3} {vcm+d722} {move3+100n} {vcm+d1018} {move4} {vcm+d1018}
+ {move4+100n} {vcm+d150} {move5} {vcm+d150} {move5+100n} {vcm+d860})
vinn_pwl inn_in 0 PWL(0 {vcm-d5} {move1} {vcm-d5} {move1+100n} {vcm-d301} {move2} {vcm-d301}
+ {move2+100n} {vcm-d722} {move3} {vcm-d722} {move3+100n} {vcm-d1018} {move4} {vcm-d1018}
+ {move4+100n} {vcm-d150} {move5} {vcm-d150} {move5+100n} {vcm-d860})

vfull full_in 0 PWL(0 0 {full_on} 0 {full_on+1n} {vdd})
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

* KLU, Gear, reltol 1e-3 and a 10 ns step ceiling, with ngspice's trtol of 1 for XSPICE devices
option klu
option reltol=1e-3
option method=gear
save v(xdut.xcore.topp) v(xdut.xcore.topn) v(xdut.cmp) v(xdut.cmp_clk) v(inp_in) v(inn_in) v(xdut.trk) v(eoc) v(win) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 5n 97.7u 0 10n
let topdiff = v(xdut.xcore.topn) - v(xdut.xcore.topp)
wrdata decisions.txt topdiff v(xdut.cmp) v(xdut.cmp_clk) v(xdut.trk)
.endc
.end
