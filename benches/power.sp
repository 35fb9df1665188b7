ashkip power: the full and the windowed frame that follow reset
.include ../spice/ashkip.spice
.include ../spice/core.spice
.include ../build/core/wireloads.spice
.include ../build/ctrl/ashkip_ctrl.spice
.include converter.spice
.include output_loads.spice

.param lsb={(vrefp-vrefn)/512} d411={(411-511.5)*lsb/2}
vinp_dc inp_in 0 {vcm+d411}
vinn_dc inn_in 0 {vcm-d411}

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

* Breakpoints 1 to 0.6 ns ahead of every CLK edge, so that no long time step ends on an edge of
* the clock. Such a step let a counter flip-flop of the gate-level control jump state at the
* edge that followed it.
vedge edge_mark 0 PULSE(0 1 {first_edge-1n} 0.1n 0.1n 0.2n {period/2})
redge edge_mark 0 1k

.control
set num_threads=1
* KLU, Gear, reltol 1e-3 and a 10 ns step ceiling. KLU stays out of [spice] as it breaks .noise.
* chgtol 1e-16 so that the step control sees the kit flip-flops' internal nodes, which carry
* well under the default 10 fC; without it a counter flip-flop raced through at a clock edge.
option klu
option reltol=1e-3 chgtol=1e-16
option method=gear
save v(xdut.trk) v(win) v(eoc) i(vdda) i(vddd) i(vrefp_src) i(vrefn_src) i(vcm_src)
tran 1n 21.2u 0 10n
let i_vdda = -i(vdda)
let i_vddd = -i(vddd)
let i_vrefp = -i(vrefp_src)
let i_vrefn = -i(vrefn_src)
let i_vcm = -i(vcm_src)
wrdata power.txt i_vdda i_vddd i_vrefp i_vrefn i_vcm v(xdut.trk) v(win) v(eoc)
.endc
.end
