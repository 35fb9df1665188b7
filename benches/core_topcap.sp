* core_topcap: total capacitance of each top plate of the core, and their difference in units
xdut vinp vinn vrefp vrefn vcm trk hold c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 cmpclk cmp vdda vddd 0
+ ashkip_core

* hold phase with the comparator in reset: sampling switches and top-plate reset open, every
* bottom plate on a reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
vvcm vcm 0 {vcm}
vvinp vinp 0 {vcm}
vvinn vinn 0 {vcm}
vtrk trk 0 0
vhold hold 0 {vdd}
vcmpclk cmpclk 0 0
vc9 c9 0 {vdd}
vc8 c8 0 0
vc7 c7 0 0
vc6 c6 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
ccmp cmp 0 10f

* the output latch starts low for the operating point
.nodeset v(cmp)=0

* The open plates get their dc level from VCM through 10 MOhm, which adds only a real part to
* the admittance that the sense current sees.
rtopp xdut.topp vcm 10meg
rtopn xdut.topn vcm 10meg
itopp 0 xdut.topp dc 0 ac 1
itopn 0 xdut.topn dc 0 ac 0

* one unit of the array, a kit MIM of 4 x 4 um, beside the core
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
runit unit 0 10meg
iunit 0 unit dc 0 ac 1

.control
set num_threads=1

* At 1 kHz the switches' resistance in series with the plates shifts neither reading by more
* than 1e-8 of itself.
ac lin 1 1k 1k
let topp = imag(1/v(xdut.topp))/(2*pi*1k)
let unit = imag(1/v(unit))/(2*pi*1k)
set topp_value = "$&topp"
set unit_value = "$&unit"
alter itopp acmag = 0
alter itopn acmag = 1
ac lin 1 1k 1k
let topn = imag(1/v(xdut.topn))/(2*pi*1k)

let topp_ff = $topp_value*1e15
let topn_ff = topn*1e15
let unit_ff = $unit_value*1e15
let difference = abs($topp_value - topn)/$unit_value
echo "topp_ff = $&topp_ff"
echo "topn_ff = $&topn_ff"
echo "unit_ff = $&unit_ff"
echo "difference_units = $&difference"
.endc
.end
