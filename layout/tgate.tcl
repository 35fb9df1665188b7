source [file join [file dirname [file normalize [info script]]] common cell.tcl]
begin_cell tgate

# diffusion contact column, its li, and met1 over both
proc contact {type x y1 y2} {
    rect $type [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect m1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y2 + 0.06}]
}

# gate contact with its li running off to the right, up to a via onto a met2 line
proc gate_contact {x y via_x} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$via_x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$via_x - 0.085}] [expr {$y - 0.085}] [expr {$via_x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$via_x - 0.13}] [expr {$y - 0.16}] [expr {$via_x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$via_x - 0.13}] [expr {$y - 0.13}] [expr {$via_x + 0.13}] [expr {$y + 0.13}]
}

# Rows, bottom up: VSS rail and substrate tap, M1 (W 1), the EN and ENB gate contacts, M2
# (W 1), n-well tap and VDD rail.
set n_bottom 0.68
set n_top 1.68
set en_y 1.955
set enb_y 2.445
set p_bottom 2.77
set p_top 3.77
set nwell_bottom 2.2

# The core places this cell by its outline, pins and met2 lines, so the height stays at what
# the 2 um pfet needed and the space above M2 is left empty.
set height 5.45

# Columns: A on the left, B on the right, the gates aligned on the B side so that both B
# diffusions are as short as the rules allow. The gate vias sit right of B.
set x_a 0.33
set p_gate [expr {$x_a + 0.14}]
set x_b [expr {$p_gate + 0.35 + 0.14}]
set n_gate [expr {$x_b - 0.14 - 0.15}]
set x_en [expr {$x_b + 0.45}]
set x_enb [expr {$x_en + 0.45}]
set width [expr {$x_enb + 0.2}]

# M1, lvt nfet on EN
rect ndiff [expr {$x_a - 0.145}] $n_bottom [expr {$x_b + 0.145}] $n_top
rect poly $n_gate [expr {$n_bottom - 0.13}] [expr {$n_gate + 0.15}] $en_y
rect nfetlvt $n_gate $n_bottom [expr {$n_gate + 0.15}] $n_top
contact ndc $x_a [expr {$n_bottom + 0.08}] [expr {$n_top - 0.08}]
contact ndc $x_b [expr {$n_bottom + 0.08}] [expr {$n_top - 0.08}]
gate_contact [expr {$n_gate + 0.075}] $en_y $x_en

# M2, lvt pfet on ENB
rect pdiff [expr {$x_a - 0.145}] $p_bottom [expr {$x_b + 0.145}] $p_top
rect poly $p_gate $enb_y [expr {$p_gate + 0.35}] [expr {$p_top + 0.13}]
rect pfetlvt $p_gate $p_bottom [expr {$p_gate + 0.35}] $p_top
contact pdc $x_a [expr {$p_bottom + 0.08}] [expr {$p_top - 0.08}]
contact pdc $x_b [expr {$p_bottom + 0.08}] [expr {$p_top - 0.08}]
gate_contact [expr {$p_gate + 0.175}] $enb_y $x_enb

# A and B join the two devices in met1
rect m1 [expr {$x_a - 0.115}] [expr {$n_bottom + 0.02}] [expr {$x_a + 0.115}] [expr {$p_top - 0.02}]
rect m1 [expr {$x_b - 0.115}] [expr {$n_bottom + 0.02}] [expr {$x_b + 0.115}] [expr {$p_top - 0.02}]

# Horizontal met2 lines for A, EN and ENB across the whole cell, so that a row of sampling
# switches shares them. B stays a short met1 strap.
set a_y 3.7
rect m1 [expr {$x_a - 0.13}] [expr {$a_y - 0.16}] [expr {$x_a + 0.13}] [expr {$a_y + 0.16}]
rect via1 [expr {$x_a - 0.13}] [expr {$a_y - 0.13}] [expr {$x_a + 0.13}] [expr {$a_y + 0.13}]
foreach {name y} [list A $a_y EN $en_y ENB $enb_y] {
    rect m2 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    pin $name m2 [expr {$width / 2 - 0.15}] [expr {$y - 0.15}] [expr {$width / 2 + 0.15}] [expr {$y + 0.15}]
}
pin B m1 [expr {$x_b - 0.115}] [expr {$n_bottom + 0.3}] [expr {$x_b + 0.115}] [expr {$n_bottom + 0.6}]

# rails: met1 over li over the taps, the n-well across the whole cell
rect psd 0 0.07 $width 0.41
rect nsd 0.18 [expr {$height - 0.41}] [expr {$width - 0.18}] [expr {$height - 0.07}]
rect nwell 0 $nwell_bottom $width [expr {$height + 0.11}]
rect li 0 0.07 $width 0.41
rect li 0 [expr {$height - 0.41}] $width [expr {$height - 0.07}]
rect m1 0 0 $width 0.48
rect m1 0 [expr {$height - 0.48}] $width $height
for {set xc 0.41} {$xc + 0.41 < $width} {set xc [expr {$xc + 0.46}]} {
    rect psc [expr {$xc - 0.085}] 0.155 [expr {$xc + 0.085}] 0.325
    rect nsc [expr {$xc - 0.085}] [expr {$height - 0.325}] [expr {$xc + 0.085}] [expr {$height - 0.155}]
    rect mcon [expr {$xc - 0.085}] 0.155 [expr {$xc + 0.085}] 0.325
    rect mcon [expr {$xc - 0.085}] [expr {$height - 0.325}] [expr {$xc + 0.085}] [expr {$height - 0.155}]
}
pin VSS m1 [expr {$width / 2 - 0.15}] 0.09 [expr {$width / 2 + 0.15}] 0.39
pin VDD m1 [expr {$width / 2 - 0.15}] [expr {$height - 0.39}] [expr {$width / 2 + 0.15}] [expr {$height - 0.09}]

write_cell tgate
