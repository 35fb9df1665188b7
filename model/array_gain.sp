* array gain: bit weights and top-plate attenuation from the bottom plates to the top plates

* both halves with everything that hangs on the top plates, in the hold phase
xarrayp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpl 0 cdac_half
xarrayn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnl 0 cdac_half
xwires topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpl bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnl 0 wireloads
xreset topp topn vcm 0 vddd vddd 0 top_reset
xcomparator topn topp 0 cmp cmp_b vdda 0 comparator

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vvcm vcm 0 {vcm}

* the top plates float, held at vcm for the operating point only
rtopp vcm topp 1G
rtopn vcm topn 1G
itopp 0 topp dc 0 ac 0

* every bottom plate from its own source
vbp8 bp8 0 dc {vcm} ac 0
vbp7 bp7 0 dc {vcm} ac 0
vbp6 bp6 0 dc {vcm} ac 0
vbp5 bp5 0 dc {vcm} ac 0
vbp4 bp4 0 dc {vcm} ac 0
vbp3 bp3 0 dc {vcm} ac 0
vbp2 bp2 0 dc {vcm} ac 0
vbp1 bp1 0 dc {vcm} ac 0
vbp0 bp0 0 dc {vcm} ac 0
vbpl bpl 0 dc {vcm} ac 0
vbn8 bn8 0 dc {vcm} ac 0
vbn7 bn7 0 dc {vcm} ac 0
vbn6 bn6 0 dc {vcm} ac 0
vbn5 bn5 0 dc {vcm} ac 0
vbn4 bn4 0 dc {vcm} ac 0
vbn3 bn3 0 dc {vcm} ac 0
vbn2 bn2 0 dc {vcm} ac 0
vbn1 bn1 0 dc {vcm} ac 0
vbn0 bn0 0 dc {vcm} ac 0
vbnl bnl 0 dc {vcm} ac 0

.control
set num_threads=1

* gain of each bottom plate on its own to TOPP - TOPN, positive for the P half and negative for the N half
foreach plate bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpl bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnl
  alter v$plate acmag = 1
  ac lin 1 1meg 1meg
  let gain = real(v(topp) - v(topn))
  echo "gain_$plate = $&gain"
  alter v$plate acmag = 0
  destroy all
end

* capacitance of one top plate with every bottom plate at ac ground
alter itopp acmag = 1
ac lin 1 1meg 1meg
let top_f = 1/(2*pi*1meg*mag(v(topp)))
echo "top_capacitance_f = $&top_f"
.endc
.end
