tgate on-resistance over the input range and tracking of a 32-unit plate from 1 kOhm
.param vrefp=1.5 vpeak=0.86
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* on-resistance: B held 1 mV above A, A swept over the input range
va a 0 0
vb b a 1m
xron a b en enb vdd 0 tgate

* Tracking in three 1.2 us windows with holds between them: the plate goes from 0 V to an input
* at VREFP, back to an input at 0 V, and then up to an input at 0.86 V, where the resistance
* peaks at ss_cold. It carries 32 units and the worst share of bottom wiring, from B5 of the
* extracted array.
vsource source 0 PWL(0 {vrefp} 1.3u {vrefp} 1.31u 0 2.7u 0 2.71u {vpeak})
rsource source input 1k
vtrack track 0 PWL(0 0 10n 0 11n {vdd} 1.2105u {vdd} 1.2115u 0 1.41u 0 1.411u {vdd}
+ 2.6105u {vdd} 2.6115u 0 2.81u 0 2.811u {vdd})
vtrackb trackb 0 PWL(0 {vdd} 10n {vdd} 11n 0 1.2105u 0 1.2115u {vdd} 1.41u {vdd} 1.411u 0
+ 2.6105u 0 2.6115u {vdd} 2.81u {vdd} 2.811u 0)
xtrack input plate track trackb vdd 0 tgate
cwire plate 0 0.49p
xc0 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc5 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc6 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc7 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc8 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc9 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc10 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc11 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc12 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc13 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc14 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc15 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc16 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc17 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc18 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc19 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc20 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc21 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc22 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc23 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc24 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc25 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc26 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc27 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc28 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc29 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc30 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc31 0 plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ic v(plate)=0

.control
set num_threads=1
save v(source) v(plate) i(vb)

dc va 0 1.5 0.01
let ron = 1e-6/abs(i(vb))
let ron_max = vecmax(ron)
echo "ron_kohm = $&ron_max"

* errors at the end of each window, 1.2 us after EN rises, in LSB of 3.0 V/1024
tran 1n 4.02u
let lsb = 2*v(source)[0]/1024
meas tran plate_high find v(plate) at=1.2105u > /dev/null
meas tran plate_low find v(plate) at=2.6105u > /dev/null
meas tran plate_peak find v(plate) at=4.0105u > /dev/null
meas tran source_peak find v(source) at=4.0105u > /dev/null
let errors = vector(3)
let errors[0] = abs(v(source)[0] - plate_high)/lsb
let errors[1] = abs(plate_low)/lsb
let errors[2] = abs(source_peak - plate_peak)/lsb
let worst = vecmax(errors)
echo "track_error_lsb = $&worst"
.endc
.end
