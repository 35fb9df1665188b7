comparator alone at +-0.29 mV: decision time and wrong decisions
.param period=801.282n first_edge={period/2} half_step=0.145m

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* inputs alternate between +0.29 mV and -0.29 mV, changed in the middle of each reset
vinp inp_src 0 PULSE({vcm+half_step} {vcm-half_step} {period*1.25} 1n 1n {period-1n} {2*period})
vinn inn_src 0 PULSE({vcm-half_step} {vcm+half_step} {period*1.25} 1n 1n {period-1n} {2*period})
rinp inp_src inp 1k
rinn inn_src inn 1k

* each input loaded with one array's top plate
cinp inp 0 17.7p
cinn inn 0 17.7p

* clock high for evaluation, through a kit buffer
vclk clk_in 0 PULSE(0 {vdd} {first_edge} 1n 1n {period/2-1n} {period})
xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4

xdut inp inn clk outp outn vdda 0 comparator

* OUTP into a flip-flop input, OUTN unloaded as in the converter
xload 0 outp 0 0 vbench vbench q sky130_fd_sc_hd__dfxtp_1

* OUTP starts low, so every correct decision flips both outputs
.ic v(outp)=0

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(vdda)
tran 0.2n 6.85u

* clock period and threshold; a failed measure leaves its sentinel
let half = v(vdda)[0]/2
let edge_first = -1
let edge_second = -1
meas tran edge_first when v(clk)=$&half rise=1 > /dev/null
meas tran edge_second when v(clk)=$&half rise=2 > /dev/null
let cycle = edge_second - edge_first

* polarity at the end of each evaluation, then the later output crossing
let decisions = 8
let wrong = 0
let timed = 0
let worst = 0
let missing = 0
let incomplete = 0
let previous_right = 1
let k = 1
while k <= decisions
  let edge = -1
  let level = -10
  meas tran edge when v(clk)=$&half rise=$&k > /dev/null
  let sample_time = edge + cycle/2 - 5n
  meas tran level find v(outp) at=$&sample_time > /dev/null
  if (edge < 0) | (level < -1)
    let incomplete = incomplete + 1
  end
  let positive = k - 2*floor(k/2)
  let right = 1
  if positive = 1
    if level < half
      let right = 0
    end
  else
    if level > half
      let right = 0
    end
  end
  if right = 0
    let wrong = wrong + 1
  end
  if (right = 1) & (previous_right = 1)
    let cross_p = 1
    let cross_n = 1
    meas tran cross_p when v(outp)=$&half cross=1 td=$&edge > /dev/null
    meas tran cross_n when v(outn)=$&half cross=1 td=$&edge > /dev/null
    let delay = cross_p - edge
    if cross_n > cross_p
      let delay = cross_n - edge
    end
    if delay > cycle/2
      let missing = missing + 1
    end
    if delay > worst
      let worst = delay
    end
    let timed = timed + 1
  end
  let previous_right = right
  let k = k + 1
end

* figures only from a complete run
if (incomplete = 0) & (cycle > 0)
  echo "wrong_decisions = $&wrong"
  if (missing = 0) & (timed > 0)
    let decision_ns = worst*1e9
    echo "decision_ns = $&decision_ns"
  else
    echo "error: no decision time, $&timed decisions timed and $&missing without an output edge"
  end
else
  echo "error: incomplete run"
end
.endc
.end
