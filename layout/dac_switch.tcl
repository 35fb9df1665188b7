source [file join [file dirname [file normalize [info script]]] common cell.tcl]
begin_cell dac_switch

# diffusion contact column with its li, 0.08 past the cut at both ends
proc diff_contact {type x y1 y2} {
    rect $type [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
}

# li up to met1 over a contact column
proc li_met1 {x y1 y2} {
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect m1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y2 + 0.06}]
}

proc gate_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# M9 gate length
set refp_length 0.15

# device widths
set nand_width 0.42
set nor_n_width 0.42
set nor_p_width 0.42
set refp_width 1.0
set refn_width 0.5

# Rows, bottom up: VSS rail and substrate tap, n row (bottom edges aligned), gate contacts and
# the UPB and DOWN li lines, p row (top edges aligned), n-well tap and VDD rail.
set n_bottom 0.68
set p_top 3.72
set nwell_bottom 1.86
set height 4.40
set poly_low [expr {$n_bottom - 0.13}]
set poly_high [expr {$p_top + 0.13}]
set inputs_nand 1.795
set inputs_nor 1.375
set down_y 1.815
set upb_y 2.325

# Columns: NAND at 0 to 4, M9 and M10 at 6 to 8, NOR at 10 to 14. Contact columns sit at
# 0.345 um from the gates, so that a contact's li and a gate contact's li can share a height.
set pitch 0.345
for {set k 0} {$k <= 7} {incr k} {
    set x($k) [expr {0.33 + $k * $pitch}]
}
set bot_n [expr {$x(7) + 0.215}]
set bot_p [expr {$x(7) - 0.075 + $refp_length + 0.14}]
set x(10) [expr {max($bot_n, $bot_p) + 0.56}]
for {set k 11} {$k <= 14} {incr k} {
    set x($k) [expr {$x(10) + ($k - 10) * $pitch}]
}
set width [expr {$x(14) + 0.33}]

# NAND: p VDD | HOLD | UPB | D | VDD over n VSS | HOLD | mid | D | UPB, M1 to M4
rect ndiff [expr {$x(0) - 0.145}] $n_bottom [expr {$x(4) + 0.145}] [expr {$n_bottom + $nand_width}]
rect pdiff [expr {$x(0) - 0.145}] [expr {$p_top - $nand_width}] [expr {$x(4) + 0.145}] $p_top
foreach k {1 3} {
    rect poly [expr {$x($k) - 0.075}] $poly_low [expr {$x($k) + 0.075}] $poly_high
}
foreach k {0 4} {
    diff_contact ndc $x($k) [expr {$n_bottom + 0.06}] [expr {$n_bottom + $nand_width - 0.06}]
}
foreach k {0 2 4} {
    diff_contact pdc $x($k) [expr {$p_top - $nand_width + 0.06}] [expr {$p_top - 0.06}]
}
# M9 and M10, sources on the left, BOT on the right
set refp_low [expr {$p_top - $refp_width}]
set refn_high [expr {$n_bottom + $refn_width}]
rect pdiff [expr {$x(6) - 0.145}] $refp_low [expr {$bot_p + 0.145}] $p_top
rect poly [expr {$x(7) - 0.075}] [expr {$refp_low - 0.13}] [expr {$x(7) - 0.075 + $refp_length}] $poly_high
rect poly [expr {$x(7) - 0.075}] $upb_y [expr {$x(7) + 0.075}] [expr {$refp_low - 0.13}]
rect ndiff [expr {$x(6) - 0.145}] $n_bottom [expr {$bot_n + 0.145}] $refn_high
rect poly [expr {$x(7) - 0.075}] $poly_low [expr {$x(7) + 0.075}] $down_y
foreach column [list $x(6) $bot_p] {
    diff_contact pdc $column [expr {$refp_low + 0.06}] [expr {$p_top - 0.06}]
}
foreach column [list $x(6) $bot_n] {
    diff_contact ndc $column [expr {$n_bottom + 0.06}] [expr {$refn_high - 0.06}]
}

# NOR: p VDD | HOLDB | mid | D | DOWN over n VSS | HOLDB | DOWN | D | VSS, M5 to M8
rect ndiff [expr {$x(10) - 0.145}] $n_bottom [expr {$x(14) + 0.145}] [expr {$n_bottom + $nor_n_width}]
rect pdiff [expr {$x(10) - 0.145}] [expr {$p_top - $nor_p_width}] [expr {$x(14) + 0.145}] $p_top
foreach k {11 13} {
    rect poly [expr {$x($k) - 0.075}] $poly_low [expr {$x($k) + 0.075}] $poly_high
}
foreach k {10 12 14} {
    diff_contact ndc $x($k) [expr {$n_bottom + 0.06}] [expr {$n_bottom + $nor_n_width - 0.06}]
}
foreach k {10 14} {
    diff_contact pdc $x($k) [expr {$p_top - $nor_p_width + 0.06}] [expr {$p_top - 0.06}]
}

# gate contacts
foreach k {1 3} {
    gate_contact $x($k) $inputs_nand
}
foreach k {11 13} {
    gate_contact $x($k) $inputs_nor
}
# M9's contact pad ends flush with its gate on the right, where a long gate would leave a notch
gate_contact [expr {$x(7) - 0.09}] $upb_y
gate_contact $x(7) $down_y

# UPB and DOWN in li
rect li [expr {$x(2) - 0.085}] [expr {$upb_y - 0.085}] [expr {$x(7) + 0.165}] [expr {$upb_y + 0.085}]
rect li [expr {$x(2) - 0.085}] [expr {$upb_y - 0.085}] [expr {$x(2) + 0.085}] [expr {$p_top - $nand_width}]
rect li [expr {$x(4) - 0.085}] [expr {$n_bottom + $nand_width}] [expr {$x(4) + 0.085}] [expr {$upb_y + 0.085}]
rect li [expr {$x(7) - 0.165}] [expr {$down_y - 0.085}] [expr {$x(14) + 0.085}] [expr {$down_y + 0.085}]
rect li [expr {$x(12) - 0.085}] [expr {$n_bottom + $nor_n_width}] [expr {$x(12) + 0.085}] [expr {$down_y + 0.085}]
rect li [expr {$x(14) - 0.085}] [expr {$down_y - 0.085}] [expr {$x(14) + 0.085}] [expr {$p_top - $nor_p_width}]

# rails: met1 over li over the taps, with the n-well across the whole cell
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
foreach k {0 10 14} {
    rect li [expr {$x($k) - 0.085}] 0.41 [expr {$x($k) + 0.085}] [expr {$n_bottom + 0.1}]
}
foreach k {0 4 10} {
    rect li [expr {$x($k) - 0.085}] [expr {$p_top - 0.1}] [expr {$x($k) + 0.085}] [expr {$height - 0.41}]
}

# BOT in met1, with a jog in the gap when M9 and M10 end apart
li_met1 $bot_n [expr {$n_bottom + 0.06}] [expr {$refn_high - 0.06}]
li_met1 $bot_p [expr {$refp_low + 0.06}] [expr {$p_top - 0.06}]
rect m1 [expr {$bot_n - 0.115}] $n_bottom [expr {$bot_n + 0.115}] 2.32
rect m1 [expr {min($bot_n, $bot_p) - 0.115}] 2.09 [expr {max($bot_n, $bot_p) + 0.115}] 2.32
rect m1 [expr {$bot_p - 0.115}] 2.09 [expr {$bot_p + 0.115}] $p_top

# Horizontal met2 lines: VREFN, HOLDB, D, HOLD and VREFP. All but D cross the whole cell,
# so that a row of switches shares them.
set lines {VREFN 0.90 HOLDB 1.375 D 1.85 HOLD 2.30 VREFP 3.25}
dict for {name y} $lines {
    if {$name eq "D"} {
        set x1 [expr {$x(3) - 0.2}]
        set x2 [expr {$x(13) + 0.2}]
    } else {
        set x1 0
        set x2 $width
    }
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    pin $name m2 [expr {($x1 + $x2) / 2 - 0.15}] [expr {$y - 0.15}] [expr {($x1 + $x2) / 2 + 0.15}] [expr {$y + 0.15}]
}

# references and inputs up to their lines
set vrefn_y [dict get $lines VREFN]
set vrefp_y [dict get $lines VREFP]
li_met1 $x(6) [expr {$n_bottom + 0.06}] [expr {$refn_high - 0.06}]
rect m1 [expr {$x(6) - 0.13}] $n_bottom [expr {$x(6) + 0.13}] [expr {max($refn_high, $vrefn_y + 0.16)}]
via1 $x(6) $vrefn_y
li_met1 $x(6) [expr {$refp_low + 0.06}] [expr {$p_top - 0.06}]
rect m1 [expr {$x(6) - 0.13}] [expr {min($refp_low, $vrefp_y - 0.16)}] [expr {$x(6) + 0.13}] $p_top
via1 $x(6) $vrefp_y
foreach {k y line} [list 1 $inputs_nand HOLD 3 $inputs_nand D 11 $inputs_nor HOLDB 13 $inputs_nor D] {
    set target [dict get $lines $line]
    rect mcon [expr {$x($k) - 0.085}] [expr {$y - 0.085}] [expr {$x($k) + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x($k) - 0.13}] [expr {min($y - 0.145, $target - 0.16)}] [expr {$x($k) + 0.13}] [expr {max($y + 0.145, $target + 0.16)}]
    via1 $x($k) $target
}

pin BOT m1 [expr {$bot_p - 0.115}] [expr {$p_top - 0.6}] [expr {$bot_p + 0.115}] [expr {$p_top - 0.3}]
pin VSS m1 [expr {$width / 2 - 0.15}] 0.09 [expr {$width / 2 + 0.15}] 0.39
pin VDD m1 [expr {$width / 2 - 0.15}] [expr {$height - 0.39}] [expr {$width / 2 + 0.15}] [expr {$height - 0.09}]

write_cell dac_switch
