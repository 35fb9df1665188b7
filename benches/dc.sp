ashkip dc: mid-code inputs of codes 5, 301, 722 and 1018, each converted full and then windowed
.include ../spice/ashkip.spice
.include ../spice/core.spice
.include ../spice/wireloads.spice
.include ../build/ctrl/ashkip_ctrl.spice
.include converter.spice

.param frame={12*period} lsb={(vrefp-vrefn)/512}
.param d5={(5-511.5)*lsb/2} d301={(301-511.5)*lsb/2} d722={(722-511.5)*lsb/2} d1018={(1018-511.5)*lsb/2}

* each input moves in cycle 3 of the windowed frame, after its sample
.param move1={first_edge+frame+3*period} move2={first_edge+3*frame+3*period} move3={first_edge+5*frame+3*period}
vinp_pwl inp_in 0 PWL(0 {vcm+d5} {move1} {vcm+d5} {move1+100n} {vcm+d301} {move2} {vcm+d301}
+ {move2+100n} {vcm+d722} {move3} {vcm+d722} {move3+100n} {vcm+d1018})
vinn_pwl inn_in 0 PWL(0 {vcm-d5} {move1} {vcm-d5} {move1+100n} {vcm-d301} {move2} {vcm-d301}
+ {move2+100n} {vcm-d722} {move3} {vcm-d722} {move3+100n} {vcm-d1018})

vfull full_in 0 0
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
tran 5n 78.4u
linearize
let vdiff = v(vinp) - v(vinn)
wrdata dc.txt vdiff v(xdut.trk) v(eoc) v(win) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
