ashkip conv: sine near the window limit with a step beyond the window and back
.include ../spice/ashkip.spice
.include ../spice/core.spice
.include ../build/core/wireloads.spice
.include ../spice/ashkip_ctrl_cosim.spice
.include converter.spice
.include output_caps.spice

* -0.5 dBFS at 1.02 kHz moves 29.8 LSB a frame at its zero crossing, which sits at the sample
* of frame 4, so the windowed frames 1 to 7 nearly fill the 64 codes of their windows
.param amplitude={0.944*(vrefp-vrefn)} fin=1.02k frame={12*period}
.param phase={-360*fin*(first_edge+4*frame+1.5*period)}

* a -600 LSB step 20 ns after frame 8 samples, so windowed frame 9 saturates at its window's
* lower edge and full frame 10 converts the step; back 20 ns after frame 10 samples, so windowed
* frame 11 saturates at its window's upper edge and full frame 12 finds the sine again
.param step={-600*(vrefp-vrefn)/512} step_on={first_edge+8*frame+1.5*period+20n}
.param step_off={first_edge+10*frame+1.5*period+20n}

vcm_in cm_in 0 {vcm}
vsin_p sin_p cm_in SIN(0 {amplitude/2} {fin} 0 0 {phase})
vstep_p inp_in sin_p PWL(0 0 {step_on} 0 {step_on+2n} {step/2} {step_off} {step/2} {step_off+2n} 0)
vsin_n sin_n cm_in SIN(0 {-amplitude/2} {fin} 0 0 {phase})
vstep_n inn_in sin_n PWL(0 0 {step_on} 0 {step_on+2n} {-step/2} {step_off} {-step/2} {step_off+2n} 0)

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

* KLU, trapezoidal integration, reltol 1e-3 and a 10 ns step ceiling. KLU stays out of [spice] as
* it breaks .noise. ngspice's own truncation tolerance for XSPICE devices (trtol 1) is kept. With
* xtrtol 7 some decisions at 0.5 LSB never resolved at ff_hot, and xtrtol 3 still misjudged some
* there. Trapezoidal integration, unlike Gear's, never damps the latch's growing mode at a long
* step; on the dc and conv decks at ff_hot it read the same codes and decisions as Gear in 12 %
* and 16 % less CPU.
option klu
option reltol=1e-3
option method=trap
save v(inp_in) v(inn_in) v(xdut.trk) v(eoc) v(win) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(xdut.cmp_clk) v(xdut.xcore.xcomparator.latp) v(xdut.xcore.xcomparator.latn) i(vdda)
tran 5n 126.5u 0 10n
* VDDA charge (comparator and its clock buffer) is integrated before linearize, because the
* 5 ns grid would miss most of each decision's current
let q_vdda = integ(-i(vdda))
linearize
* input at the source, ahead of the 1 kOhm, because the pins carry the switches' kickback
let vdiff = v(inp_in) - v(inn_in)
wrdata conv.txt vdiff v(xdut.trk) v(eoc) v(win) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
wrdata conv_latch.txt v(xdut.cmp_clk) v(xdut.trk) v(xdut.xcore.xcomparator.latp) v(xdut.xcore.xcomparator.latn)
wrdata conv_vdda.txt q_vdda v(xdut.trk) v(win)
.endc
.end
