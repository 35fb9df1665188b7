* comparator offset: the differential input at which the decision flips, by bisection
.param tc=801.282n

vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* top plates of the DAC through 1 kOhm, loaded with the arrays
* every bottom plate sits on a reference, as during a conversion
vinp inp_source 0 {vcm}
vinn inn_source 0 {vcm}
rinp inp_source inp 1k
rinn inn_source inn 1k
vrefn vrefn 0 {vrefn}
xarrayp inp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn 0 cdac_half
xarrayn inn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn 0 cdac_half

* one reset and one evaluation. The transient starts from the reset state's operating point, so
* a 50 ns reset is as good as the converter's 400 ns; the decision is read 200 ns into the
* evaluation, more than nine times the slowest decision at 0.1 LSB (21.1 ns, ss_cold, extracted).
vclk clk_in 0 pulse(0 {vdd} 50n 1n 1n {tc/2-1n} {2*tc})
xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4

xdut inp inn clk outp outn vdda 0 comparator
xload 0 outp 0 0 vbench vbench q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1

* vectors die with their plot, so the search keeps its state in variables
op
let common = v(inp_source)
let half = v(vdda)/2
set common = "$&common"
set half = "$&half"
destroy all

set low = "-0.01"
set high = "0.01"
repeat 14
  let middle = ($low + $high)/2
  let positive = $common + middle/2
  let negative = $common - middle/2
  set middle = "$&middle"
  alter vinp dc = $&positive
  alter vinn dc = $&negative
  tran 0.2n 260n
  let level = -10
  meas tran level find v(outp) at=250n > /dev/null
  if level < -1
    echo "error: no decision level"
  end
  if level > $half
    set high = "$middle"
  else
    set low = "$middle"
  end
  destroy all
end

* a flip at the end of the range is no flip
let offset = ($low + $high)/2
if abs(offset) < 9.9m
  echo "offset_v = $&offset"
else
  echo "error: the decision does not flip within 10 mV"
end
.endc
.end
