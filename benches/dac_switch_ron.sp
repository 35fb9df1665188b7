dac_switch on-resistance to each reference and settling of a 32-unit plate
.param vrefp=1.5 vrefn=0
.options reltol=1e-5 vntol=1e-7 abstol=1e-14

vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vhold hold 0 {vdd}
vholdb holdb 0 0

* on-resistance: each plate held at its reference, admittance seen at the plate
vdup dup 0 {vdd}
vbotup botup 0 {vrefp} ac 1
xup botup dup hold holdb vrefp vrefn vdd 0 dac_switch
vddown ddown 0 0
vbotdown botdown 0 {vrefn} ac 1
xdown botdown ddown hold holdb vrefp vrefn vdd 0 dac_switch

* settling: D steps up at 10 ns and down at 410 ns, the plate carries 32 units and the
* worst share of bottom wiring, from B5 of the extracted array
vdstep dstep 0 PWL(0 0 10n 0 11n {vdd} 410n {vdd} 411n 0)
xstep bot dstep hold holdb vrefp vrefn vdd 0 dac_switch
cwire bot 0 0.49p
xc0 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc5 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc6 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc7 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc8 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc9 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc10 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc11 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc12 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc13 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc14 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc15 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc16 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc17 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc18 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc19 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc20 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc21 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc22 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc23 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc24 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc25 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc26 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc27 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc28 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc29 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc30 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc31 0 bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
set num_threads=1
save v(bot) v(dstep) v(vdd) v(vrefp) v(vrefn) i(vbotup) i(vbotdown)

ac lin 1 1k 1k
let ron_up = 1e-3/real(-i(vbotup))
let ron_down = 1e-3/real(-i(vbotdown))
echo "ron_vrefp_kohm = $&ron_up"
echo "ron_vrefn_kohm = $&ron_down"
let both = vector(2)
let both[0] = ron_up
let both[1] = ron_down
let ron = vecmax(both)
echo "ron_kohm = $&ron"

* The plate counts as settled once it stays within 1/5120 of the step, 0.1 LSB of the largest
* step that the top plate can make. A plate that never gets there reads the whole 400 ns.
tran 0.1n 810n
let settled = (v(vrefp)[0] - v(vrefn)[0])/5120
let up_target = v(vrefp)[0] - settled
let down_target = v(vrefn)[0] + settled
let half = v(vdd)[0]/2
meas tran d_rise when v(dstep)=$&half rise=1 > /dev/null
meas tran d_fall when v(dstep)=$&half fall=1 > /dev/null
let up_done = d_rise + 400e-9
let down_done = d_fall + 400e-9
meas tran up_done when v(bot)=$&up_target cross=last from=10n to=405n > /dev/null
meas tran down_done when v(bot)=$&down_target cross=last from=410n to=805n > /dev/null
let settle_up = 1e9*(up_done - d_rise)
let settle_down = 1e9*(down_done - d_fall)
echo "settle_vrefp_ns = $&settle_up"
echo "settle_vrefn_ns = $&settle_down"
let times = vector(2)
let times[0] = settle_up
let times[1] = settle_down
let settle = vecmax(times)
echo "settle_ns = $&settle"
.endc
.end
