ashkip dacforce: DAC thresholds and decisions of the carry codes 128, 256, 512 and 768 in DAC-force mode
.include ../spice/ashkip.spice
.include ../spice/core.spice
.include ../build/core/wireloads.spice
.include ../spice/ashkip_ctrl_cosim.spice
.include converter.spice
.include output_caps.spice

* code bits and input halves, written by ashkip_meas.stimulus. The bench's command writes its
* own in their place for each of its two runs.
.include ../build/stim/dacforce.spice

vfull full_in 0 0
vquiet quiet_in 0 0
vforce force_in 0 {vdd}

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
save v(inp_in) v(inn_in) v(xdut.xcore.topp) v(xdut.xcore.topn) v(xdut.trk) v(cmp_out) v(xdut.cmp_clk) v(xdut.xcore.xcomparator.latp) v(xdut.xcore.xcomparator.latn)
tran 2n 79u 0 10n
linearize
* input at the source, ahead of the 1 kOhm, because the pins carry the switches' kickback
let vdiff = v(inp_in) - v(inn_in)
let topdiff = v(xdut.xcore.topn) - v(xdut.xcore.topp)
wrdata dacforce.txt vdiff topdiff v(xdut.trk) v(cmp_out)
wrdata dacforce_latch.txt v(xdut.cmp_clk) v(xdut.trk) v(xdut.xcore.xcomparator.latp) v(xdut.xcore.xcomparator.latn)
.endc
.end
