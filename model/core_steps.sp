* core steps: tracking from a held code, then two DAC steps, core alone
.param tc=801.282n edge=0.2n
.param first_input=-0.9 second_input=0.9

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 10
crefp vrefp 0 100n
vrefn vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 10
crefn vrefn 0 100n
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 10
cvcm vcm 0 100n

* input, moved while the first sample is held
vinp vinp_source 0 pwl(0 {vcm+first_input/2} {3*tc} {vcm+first_input/2} {3*tc+100n} {vcm+second_input/2})
vinn vinn_source 0 pwl(0 {vcm-first_input/2} {3*tc} {vcm-first_input/2} {3*tc+100n} {vcm-second_input/2})
rinp vinp_source vinp 1k
rinn vinn_source vinn 1k

* track, hold code 0, track again, then codes 512 and 768
vtrk trk_source 0 pwl(0 {vdd} {1.5*tc} {vdd} {1.5*tc+edge} 0 {4*tc} 0 {4*tc+edge} {vdd}
+ {5.5*tc} {vdd} {5.5*tc+edge} 0)
vhold hold_source 0 pwl(0 0 {2*tc} 0 {2*tc+edge} {vdd} {4*tc} {vdd} {4*tc+edge} 0
+ {6*tc} 0 {6*tc+edge} {vdd})
vc9 c9_source 0 pwl(0 0 {6*tc} 0 {6*tc+edge} {vdd})
vc8 c8_source 0 pwl(0 0 {7*tc} 0 {7*tc+edge} {vdd})

* kit buffers give the control signals real edges
xbtrk trk_source 0 0 vddd vddd trk sky130_fd_sc_hd__buf_2
xbhold hold_source 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2
xbc9 c9_source 0 0 vddd vddd c9 sky130_fd_sc_hd__buf_2
xbc8 c8_source 0 0 vddd vddd c8 sky130_fd_sc_hd__buf_2

xcore vinp vinn vrefp vrefn vcm trk hold c9 c8 0 0 0 0 0 0 0 0 0 cmp vdda vddd 0 ashkip_core

.control
set num_threads=1
save v(vinp_source) v(vinn_source) v(xcore.topp) v(xcore.topn)
save v(xcore.bp8) v(xcore.bp7) v(xcore.bp6) v(xcore.bp5) v(xcore.bp4) v(xcore.bp3) v(xcore.bp2) v(xcore.bp1) v(xcore.bp0) v(xcore.bpl)
save v(xcore.bn8) v(xcore.bn7) v(xcore.bn6) v(xcore.bn5) v(xcore.bn4) v(xcore.bn3) v(xcore.bn2) v(xcore.bn1) v(xcore.bn0) v(xcore.bnl)
tran 0.5n 10u 0 5n

* tracking error, the bottom plates' charge-weighted mean against the source
let bottom_p = (256*v(xcore.bp8) + 128*v(xcore.bp7) + 64*v(xcore.bp6) + 32*v(xcore.bp5) + 16*v(xcore.bp4) + 8*v(xcore.bp3) + 4*v(xcore.bp2) + 2*v(xcore.bp1) + v(xcore.bp0) + v(xcore.bpl))/512
let bottom_n = (256*v(xcore.bn8) + 128*v(xcore.bn7) + 64*v(xcore.bn6) + 32*v(xcore.bn5) + 16*v(xcore.bn4) + 8*v(xcore.bn3) + 4*v(xcore.bn2) + 2*v(xcore.bn1) + v(xcore.bn0) + v(xcore.bnl))/512
let error = bottom_p - bottom_n - v(vinp_source) + v(vinn_source)
let track_start = 4*801.282n
let track_end = 5.5*801.282n
let step_error = 0
let sample_error = 0
meas tran step_error find error at=$&track_start > /dev/null
meas tran sample_error find error at=$&track_end > /dev/null
let level_wide = 0.3*step_error
let level_narrow = 0.05*step_error
let time_wide = -1
let time_narrow = -1
meas tran time_wide when error=$&level_wide cross=1 td=$&track_start > /dev/null
meas tran time_narrow when error=$&level_narrow cross=1 td=$&track_start > /dev/null
if (time_wide > 0) & (time_narrow > time_wide)
  let tau = (time_narrow - time_wide)/ln(6)
  let residue = sample_error/step_error
  echo "tracking_time_constant_s = $&tau"
  echo "tracking_residue = $&residue"
else
  echo "error: the bottom plates did not settle while tracking"
end

* settling, 512 to 768 at the start of cycle 7, read at the end of its high half
let top = v(xcore.topn) - v(xcore.topp)
let step_time = 7*801.282n - 1n
let read_time = 7.5*801.282n
let final_time = 10*801.282n
let before = 0
let during = 0
let after = 0
meas tran before find top at=$&step_time > /dev/null
meas tran during find top at=$&read_time > /dev/null
meas tran after find top at=$&final_time > /dev/null
if abs(after - before) > 0.1
  let settling = (during - after)/(before - after)
  echo "settling_residue = $&settling"
  echo "dac_step_v = $&before $&after"
else
  echo "error: no DAC step on the top plates"
end
.endc
.end
