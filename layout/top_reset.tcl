# a shape and its mirror image about the axis
proc pair {layer x1 y1 x2 y2} {
    global axis
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {2 * $axis - $x2}] $y1 [expr {2 * $axis - $x1}] $y2
}

source [file join [file dirname [file normalize [info script]]] common cell.tcl]
begin_cell top_reset

set axis 1.34

# Each row is one diffusion with three gates in the order VCM, M1 or M2, TOPP, M5 or M6, TOPN,
# M3 or M4, VCM. A plate then has one drain 0.3 um wide in each row with gates along both long
# sides, which removes most of the field-edge perimeter whose junction leaks at 125 C.
set n_low 0.0
set n_high 4.0
set p_low 4.6
set p_high 12.6

# nfets, RST gates joined by a poly bar below
rect ndiff 0.0 $n_low [expr {2 * $axis}] $n_high
rect poly 1.09 -0.2 1.59 4.13
pair poly 0.29 -0.2 0.79 4.13
rect poly 0.29 -0.54 2.39 -0.2
rect nfetlvt 1.09 $n_low 1.59 $n_high
pair nfetlvt 0.29 $n_low 0.79 $n_high
pair ndc 0.06 0.06 0.23 3.94
pair ndc 0.855 0.06 1.025 3.94

# pfets, RSTB gates joined by a poly bar above
rect nwell -0.38 4.4 3.06 14.15
rect pdiff 0.225 $p_low [expr {2 * $axis - 0.225}] $p_high
rect poly 1.165 4.47 1.515 12.8
pair poly 0.515 4.47 0.865 12.8
rect poly 0.515 12.8 2.165 13.14
pair pdc 0.285 4.66 0.455 12.54
pair pdc 0.93 4.66 1.1 12.54

# contact columns up to met1
foreach {x y1 y2} {0.06 0.06 3.94 0.855 0.06 3.94 0.285 4.66 12.54 0.93 4.66 12.54} {
    pair li $x [expr {$y1 - 0.08}] [expr {$x + 0.17}] [expr {$y2 + 0.08}]
    pair mcon $x $y1 [expr {$x + 0.17}] $y2
}

# top plate straps over both rows
pair m1 0.825 0.0 1.13 12.6

# VCM straps, joined by a met2 bar between the rows
pair m1 0.03 0.0 0.485 12.6
pair via1 0.13 4.17 0.39 4.43
rect m2 0.1 4.15 [expr {2 * $axis - 0.1}] 4.45

# gate contacts on the axis
foreach y {-0.455 12.885} {
    rect pc 1.255 $y 1.425 [expr {$y + 0.17}]
    rect li 1.175 $y 1.505 [expr {$y + 0.17}]
    rect mcon 1.255 $y 1.425 [expr {$y + 0.17}]
    rect m1 1.165 [expr {$y - 0.06}] 1.515 [expr {$y + 0.23}]
}

# taps and rails
foreach {diff contact y} {psd psc -1.35 nsd nsc 13.54} {
    rect $diff -0.2 $y 2.88 [expr {$y + 0.41}]
    rect $contact 0.0 [expr {$y + 0.12}] 2.68 [expr {$y + 0.29}]
    rect li -0.16 [expr {$y + 0.04}] 2.84 [expr {$y + 0.37}]
    rect mcon 0.0 [expr {$y + 0.12}] 2.68 [expr {$y + 0.29}]
    rect m1 -0.2 $y 2.88 [expr {$y + 0.41}]
}

pin TOPP m1 0.825 4.1 1.13 4.5
pin TOPN m1 1.55 4.1 1.855 4.5
pin VCM m2 1.19 4.15 1.49 4.45
pin RST m1 1.165 -0.515 1.515 -0.225
pin RSTB m1 1.165 12.825 1.515 13.115
pin VSS m1 -0.2 -1.35 2.88 -0.94
pin VDD m1 -0.2 13.54 2.88 13.95

write_cell top_reset
