comparator input offset by bisection, after a decision of either sign
.param period=801.282n first_edge={period/2}
.param vtest=0 vprime=30m

* supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* the first evaluation sees vprime, the second vtest; the step falls in the second reset
vinp inp_src 0 pwl(0 {vcm+vprime/2} {period*1.2} {vcm+vprime/2} {period*1.2+1n} {vcm+vtest/2})
vinn inn_src 0 pwl(0 {vcm-vprime/2} {period*1.2} {vcm-vprime/2} {period*1.2+1n} {vcm-vtest/2})
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 17.7p
cinn inn 0 17.7p

* clock through a kit buffer, as in comp_tran
vclk clk_in 0 PULSE(0 {vdd} {first_edge} 1n 1n {period/2-1n} {period})
xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4

xdut inp inn clk outp outn vdda 0 comparator
xload 0 outp 0 0 vbench vbench q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(outp) v(outn) v(vdda)

* the flip point after a positive and after a negative first decision
let sign = 1
let flips = vector(2)
let k = 0
while k < 2
  let low = -40m
  let high = 40m
  let step = 0
  while step < 16
    let middle = (low + high)/2
    let first = sign*30m
    alterparam vtest = $&middle
    alterparam vprime = $&first
    reset
    tran 0.2n 1.55u
    let level = -10
    meas tran level find v(outp) at=1.5u > /dev/null
    if level < -1
      echo "error: no decision at the second evaluation"
      quit 1
    end
    if level > v(vdda)[0]/2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let flips[k] = (low + high)/2
  let sign = -1
  let k = k + 1
end

* the width of the bracket checks that both ends decided as expected
if (flips[0] > -39m) & (flips[0] < 39m) & (flips[1] > -39m) & (flips[1] < 39m)
  let offset_mv = 1e3*(flips[0] + flips[1])/2
  let history_mv = 1e3*(flips[0] - flips[1])
  echo "offset_mv = $&offset_mv"
  echo "history_mv = $&history_mv"
else
  echo "error: flip point outside the search range"
end
.endc
.end
