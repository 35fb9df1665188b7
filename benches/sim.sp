ashkip sim: a full and a windowed conversion, then full conversions with FULL high
.include ../spice/ashkip.spice
.include ../spice/core.spice
.include ../spice/wireloads.spice
.include ../build/ctrl/ashkip_ctrl.spice
.include converter.spice

.param frame={12*period} lsb={(vrefp-vrefn)/512}
.param d301={(301-511.5)*lsb/2} d722={(722-511.5)*lsb/2}
.param move={first_edge+3*frame+3*period} full_on={first_edge+3*frame+6*period}
vinp_pwl inp_in 0 PWL(0 {vcm+d301} {move} {vcm+d301} {move+100n} {vcm+d722})
vinn_pwl inn_in 0 PWL(0 {vcm-d301} {move} {vcm-d301} {move+100n} {vcm-d722})

* FULL rises in frame 3 and is sampled at the start of frame 4
vfull full_in 0 PWL(0 0 {full_on} 0 {full_on+1n} {vdd})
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
save v(vinp) v(vinn) v(xdut.trk) v(eoc) v(win) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 5n 68.8u
linearize
let vdiff = v(vinp) - v(vinn)
wrdata sim.txt vdiff v(xdut.trk) v(eoc) v(win) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
