* cdac_ratio: capacitance of each bit to the top plate against its binary weight
xdut top b8 b7 b6 b5 b4 b3 b2 b1 b0 bl 0 cdac_half

* top plate at ac ground through the sense source, every bottom plate driven through 50 Ohm
vtop top 0 dc 0
vb8 d8 0 dc 0 ac 0
rb8 d8 b8 50
vb7 d7 0 dc 0 ac 0
rb7 d7 b7 50
vb6 d6 0 dc 0 ac 0
rb6 d6 b6 50
vb5 d5 0 dc 0 ac 0
rb5 d5 b5 50
vb4 d4 0 dc 0 ac 0
rb4 d4 b4 50
vb3 d3 0 dc 0 ac 0
rb3 d3 b3 50
vb2 d2 0 dc 0 ac 0
rb2 d2 b2 50
vb1 d1 0 dc 0 ac 0
rb1 d1 b1 50
vb0 d0 0 dc 0 ac 0
rb0 d0 b0 50
vbl dl 0 dc 0 ac 0
rbl dl bl 50

.control
set num_threads=1

* One bit is driven at a time and the others are held at ac ground. The admittance is taken
* from the plate itself, so the drop across its source resistor does not enter.
foreach bit b8 b7 b6 b5 b4 b3 b2 b1 b0 bl
  alter v$bit acmag = 1
  ac lin 1 1meg 1meg
  let cap = imag(i(vtop)/v($bit))/(2*pi*1meg)
  set c_$bit = "$&cap"
  alter v$bit acmag = 0
  destroy all
end

* The unit is the mean over all 512, so a common scale error of the units drops out and
* only the departure from the binary ratio is left.
let unit = ($c_b8 + $c_b7 + $c_b6 + $c_b5 + $c_b4 + $c_b3 + $c_b2 + $c_b1 + $c_b0 + $c_bl)/512
let errors = vector(10)
let errors[0] = $c_b8/unit - 256
let errors[1] = $c_b7/unit - 128
let errors[2] = $c_b6/unit - 64
let errors[3] = $c_b5/unit - 32
let errors[4] = $c_b4/unit - 16
let errors[5] = $c_b3/unit - 8
let errors[6] = $c_b2/unit - 4
let errors[7] = $c_b1/unit - 2
let errors[8] = $c_b0/unit - 1
let errors[9] = $c_bl/unit - 1
let worst = vecmax(abs(errors))
let unit_ff = unit*1e15
let b8_units = errors[0]
let b0_units = errors[8]
let bl_units = errors[9]
echo "unit_ff = $&unit_ff"
echo "error_b8_units = $&b8_units"
echo "error_b0_units = $&b0_units"
echo "error_bl_units = $&bl_units"
echo "ratio_error_units = $&worst"
.endc
.end
