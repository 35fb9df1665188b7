comparator input-referred noise in the integration phase
* estimate only: ngspice has no periodic noise and its devices are silent in transient, so .noise runs with CLK high
* and the integrating nodes held mid-integration, and the input-referred density is integrated up to 1/(2 t_int)
.param period=801.282n

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* top plates of the DAC, held at vcm through 1 GOhm
* Each input is loaded with the array itself, so the top-plate capacitance is the corner's
* extracted one. The bottom plates sit on a reference as during a conversion, those of the P half
* on the noise source.
vcm_src cm 0 {vcm}
vrefn vrefn 0 {vrefn}
vnoise drive vrefn dc 0 ac 1
xarrayp inp drive drive drive drive drive drive drive drive drive drive 0 cdac_half
xarrayn inn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn 0 cdac_half
rinp cm inp 1G
rinn cm inn 1G

* clock high at the operating point, then one reset and one evaluation in the transient
vclk clk_in 0 PULSE({vdd} 0 20n 1n 1n {period/2-1n} {period})
xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4

xdut inp inn clk outp outn vdda 0 comparator
xload 0 outp 0 0 vbench vbench q sky130_fd_sc_hd__dfxtp_1

* integration-phase bias
* With CLK high the DC solution is the settled or metastable latch, which leaves the pair in triode.
* The inductors hold INTP and INTN at vdd-0.25 V for DC only and are open over the noise band, so the
* pair integrates onto them as it does before the latch takes over. The switches keep them out of
* the transient.
vhold hold 0 {vdd-0.25}
vselect select 0 0
lholdp hold holdp 1G
lholdn hold holdn 1G
sholdp holdp xdut.intp select 0 hold_switch
sholdn holdn xdut.intn select 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15

.control
set num_threads=1

* integration time, from the clock edge until the latch nodes have fallen by 0.1 V
save v(clk) v(vdda) v(xdut.latp) v(xdut.latn)
tran 0.01n 500n
let half = v(vdda)[0]/2
let latch_level = v(vdda)[0] - 0.1
let latch_mean = (v(xdut.latp) + v(xdut.latn))/2
let edge = 1
let latch_start = -1
meas tran edge when v(clk)=$&half rise=1 > /dev/null
meas tran latch_start when latch_mean=$&latch_level fall=1 td=$&edge > /dev/null
let t_int = latch_start - edge

* noise of the integration phase; flicker below 1 kHz reads as offset
if t_int > 0
  let f_stop = 1/(2*t_int)
  let t_int_ns = t_int*1e9
  set f_stop = "$&f_stop"
  set t_int_ns = "$&t_int_ns"
  delete all
  alter vselect dc = 1
  noise v(xdut.intp,xdut.intn) vnoise dec 20 1k $f_stop
  setplot noise2
  let noise_mv_rms = inoise_total*1e3
  echo "t_int_ns = $t_int_ns"
  echo "noise_mv_rms = $&noise_mv_rms"
else
  echo "error: no integration time, the transient did not reset and evaluate"
end
.endc
.end
