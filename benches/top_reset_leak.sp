top_reset leakage with the switches open and a top plate 0.1 V from each rail
* Two copies: in xa TOPP sits 0.1 V below VDD and TOPN 0.1 V above VSS, in xb the other way
* round. Each plate is held by its own source, and the current that source supplies is the
* leakage of that plate through the open switches and their junctions.
.param high={vdd-0.1} low=0.1

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrst rst 0 0
vrstb rstb 0 {vdd}

vpa pa 0 {high}
vna na 0 {low}
xa pa na vcm rst rstb vdd 0 top_reset

vpb pb 0 {low}
vnb nb 0 {high}
xb pb nb vcm rst rstb vdd 0 top_reset

.control
set num_threads=1
op
let plates = vector(4)
let plates[0] = 1e9*abs(i(vpa))
let plates[1] = 1e9*abs(i(vna))
let plates[2] = 1e9*abs(i(vpb))
let plates[3] = 1e9*abs(i(vnb))
let high_p = plates[0]
let low_n = plates[1]
let low_p = plates[2]
let high_n = plates[3]
echo "leak_topp_high_na = $&high_p"
echo "leak_topn_low_na = $&low_n"
echo "leak_topp_low_na = $&low_p"
echo "leak_topn_high_na = $&high_n"
let worst = vecmax(plates)
echo "leak_na = $&worst"
.endc
.end
