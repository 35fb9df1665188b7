source [file join [file dirname [file normalize [info script]]] common cell.tcl]
begin_cell comparator

# The cell is its own mirror image about x = 0 with every P net exchanged for its N net, because
# Magic extracts coupling up to 8 um away and any difference between the two halves shows up as
# offset. A track carries one net on the left half and its mirror on the right. INP, INN, INTP,
# INTN, LATP and LATN each have a met3 trunk on both sides, joined by links between the input
# pair's rows, where the layout is symmetric under a half turn. LATP and LATN are kept apart
# everywhere, since their coupling counts twice while the latch regenerates.
set region 0.5
set margin 0.8
set pitch 0.5

# M13 and M14 are each two fingers of this width
set pair_finger 6.0

set trunk [dict create LATP -4.5 INTP -5.5 LATN -6.5 INTN -7.5 INP -8.2 INN -8.9]
proc trunk_x {net x} {
    global trunk
    set mirror [dict create INP INN INN INP INTP INTN INTN INTP LATP LATN LATN LATP]
    if {$x < 0} {
        return [dict get $trunk $net]
    }
    return [expr {-[dict get $trunk [dict get $mirror $net]]}]
}

# met2 tracks, one per entry: a net, or a pair {left right}
proc channel {name first dir nets} {
    global at margin pitch
    set y [expr {$first + $dir * $margin}]
    foreach entry $nets {
        lassign $entry left right
        if {$right eq ""} {
            set right $left
        }
        set at($name,$left,-1) $y
        set at($name,$right,1) $y
        set y [expr {$y + $dir * $pitch}]
    }
}

proc lookup {name net x} {
    global at
    set side [expr {$x < 0 ? -1 : 1}]
    if {[info exists at($name,$net,$side)]} {
        return $at($name,$net,$side)
    }
    return ""
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.15}] [expr {$x + 0.185}] [expr {$y + 0.15}]
}

# terminal to track
proc stub {name net x y from} {
    global span
    set end [expr {$y > $from ? $y + 0.16 : $y - 0.16}]
    rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $end
    via1 $x $y
    lappend span($net,$y) $x
}

# One diffusion strip, nets alternating diffusion and gate from the left. Terminals reach the
# row's channel (above for dir 1) or, for diffusion, a rail given in rails. Gates with no track
# are contacted on the far side, and "-" diffusion is left bare.
proc row {kind x y w l nets dir name {rails {}}} {
    global region gates
    set diff [dict get {n ndiff lvt ndiff p pdiff} $kind]
    set fet [dict get {n nfet lvt nfetlvt p pfet} $kind]
    set cut [dict get {n ndc lvt ndc p pdc} $kind]
    set fingers [expr {([llength $nets] - 1) / 2}]
    set right [expr {$x + $fingers * ($l + $region) + $region}]
    rect $diff $x $y $right [expr {$y + $w}]
    set near [expr {$dir > 0 ? $y + $w : $y}]
    set far [expr {$dir > 0 ? $y : $y + $w}]
    set gates {}

    set index 0
    foreach net $nets {
        set step [expr {$index / 2}]
        if {$index % 2 == 0 && $net ne "-"} {
            set cx [expr {$x + $step * ($l + $region) + $region / 2.0}]
            rect $cut [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $w - 0.06}]
            rect li [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$y + $w + 0.02}]
            rect mcon [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $w - 0.06}]
            rect m1 [expr {$cx - 0.115}] $y [expr {$cx + 0.115}] [expr {$y + $w}]
            set ty [lookup $name $net $cx]
            if {$ty ne ""} {
                stub $name $net $cx $ty [expr {$y + $w / 2.0}]
            } elseif {[dict exists $rails $net]} {
                rect m1 [expr {$cx - 0.13}] [expr {$y + $w / 2.0}] [expr {$cx + 0.13}] [dict get $rails $net]
            }
        } elseif {$index % 2 == 1} {
            set left [expr {$x + $region + $step * ($l + $region)}]
            set gx [expr {$left + $l / 2.0}]
            set half [expr {max($l / 2.0, 0.165)}]
            rect poly $left [expr {$y - 0.13}] [expr {$left + $l}] [expr {$y + $w + 0.13}]
            rect $fet $left $y [expr {$left + $l}] [expr {$y + $w}]
            set ty [lookup $name $net $gx]
            set side [expr {$ty ne "" ? $dir : -$dir}]
            set edge [expr {$side == $dir ? $near : $far}]
            set py [expr {$edge + $side * 0.33}]
            rect poly $left $edge [expr {$left + $l}] $py
            rect poly [expr {$gx - $half}] [expr {$py - 0.135}] [expr {$gx + $half}] [expr {$py + 0.135}]
            rect pc [expr {$gx - 0.085}] [expr {$py - 0.085}] [expr {$gx + 0.085}] [expr {$py + 0.085}]
            if {$side == $dir} {
                rect li [expr {$gx - 0.085}] [expr {$py - 0.175}] [expr {$gx + 0.085}] [expr {$py + 0.175}]
                rect mcon [expr {$gx - 0.085}] [expr {$py - 0.085}] [expr {$gx + 0.085}] [expr {$py + 0.085}]
                rect m1 [expr {$gx - 0.115}] [expr {$py - 0.145}] [expr {$gx + 0.115}] [expr {$py + 0.145}]
                stub $name $net $gx $ty $py
            }
            lappend gates $gx $py
        }
        incr index
    }
}

# dummy finger, all three terminals tied in li to the tap strip at x = to
proc dummy {kind x y w l dir to} {
    global region gates
    set net [expr {$kind eq "p" ? "VDDA" : "VSS"}]
    row $kind $x $y $w $l [list $net $net $net] $dir none
    lassign $gates gx py
    set left [expr {$x + $region / 2.0}]
    set right [expr {$x + $l + 1.5 * $region}]
    set edge [expr {$dir > 0 ? $y : $y + $w}]
    rect li [expr {$left - 0.085}] $edge [expr {$right + 0.085}] [expr {$py - $dir * 0.085}]
    rect li $to [expr {$py - 0.085}] [expr {$left + 0.085}] [expr {$py + 0.085}]
}

# tap strip, with met1 on a rail
proc strip {kind x1 y1 x2 y2 {metal {}}} {
    set diff [dict get {p psd n nsd} $kind]
    set cut [dict get {p psc n nsc} $kind]
    rect $diff $x1 $y1 $x2 $y2
    rect $cut [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    if {$metal ne ""} {
        lassign $metal m1 m2
        rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
        rect m1 $m1 $y1 $m2 $y2
    }
}

proc rail {kind x1 x2 y metal} {
    strip $kind $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}] $metal
}

# rows and rails from the bottom
set vdda_bottom 0.0
set y_clock_p [expr {$vdda_bottom + 1.645}]
set y_clock_n [expr {$y_clock_p + 2 * $margin + 2 * $pitch}]
set vss_bottom [expr {$y_clock_n + 0.42 + 0.805}]
set y_tail [expr {$vss_bottom + 0.8}]
set y_pair_low [expr {$y_tail + 2.0 + 2 * $margin + $pitch}]
set y_pair_high [expr {$y_pair_low + $pair_finger + 2 * $margin + 5 * $pitch}]
set y_nlatch_low [expr {$y_pair_high + $pair_finger + 3 * $margin + $pitch}]
set y_nlatch_high [expr {$y_nlatch_low + 1.0 + 2 * $margin + 2 * $pitch}]
set vss_middle [expr {$y_nlatch_high + 1.0 + 2 * $margin + 2 * $pitch}]
set well_low [expr {$vss_middle + 0.505}]
set vdda_low [expr {$vss_middle + 0.89}]
set y_reset [expr {$vdda_low + 0.86}]
set y_platch_low [expr {$y_reset + 0.42 + 2 * $margin + $pitch}]
set y_platch_high [expr {$y_platch_low + 1.0 + 2 * $margin + 2 * $pitch}]
set vdda_high [expr {$y_platch_high + 1.0 + 3 * $margin + 2 * $pitch}]
set y_sr_p [expr {$vdda_high + 1.645}]
set y_sr_n [expr {$y_sr_p + 2 * $margin + 3 * $pitch}]
set vss_top [expr {$y_sr_n + 1.645}]
set well_high [expr {$y_sr_p + 1.6}]

set ring 7.8
set strap 10.0
set rail_end 9.3

# The pair's channels keep 1.6 um from the latch above, clear of its gate ends.
channel clock $y_clock_p 1 {CLK CLKB EVAL}
channel pair_low $y_pair_low -1 {{INP INN} {INTP INTN}}
channel links [expr {$y_pair_low + $pair_finger}] 1 {LATP INTP INP INN INTN LATN}
channel pair_high [expr {$y_pair_high + $pair_finger}] 1 {{INN INP} {INTN INTP}}
channel nlatch_low [expr {$y_nlatch_low + 1.0}] 1 {{LATP LATN} {INTP INTN} {LATN LATP}}
channel nlatch_high [expr {$y_nlatch_high + 1.0}] 1 {{LATN LATP} {INTN INTP} {LATP LATN}}
channel reset [expr {$y_reset + 0.42}] 1 {{INTP INTN} {LATP LATN}}
channel platch_low [expr {$y_platch_low + 1.0}] 1 {{LATP LATN} - {LATN LATP}}
channel platch_high [expr {$y_platch_high + 1.0}] 1 {{LATN LATP} - {LATP LATN}}
channel sr $y_sr_p 1 {{LATP LATN} {SETP SETN} OUTN OUTP}

# clock buffer on VDDA: M1, M2 left, M3, M4 right
row p -1.95 [expr {$y_clock_p - 0.42}] 0.42 0.35 {CLKB CLK VDDA} 1 clock [list VDDA $vdda_bottom]
row p 0.6 [expr {$y_clock_p - 0.84}] 0.84 0.35 {VDDA CLKB EVAL} 1 clock [list VDDA $vdda_bottom]
row n -1.95 $y_clock_n 0.42 0.35 {CLKB CLK VSS} -1 clock [list VSS $vss_bottom]
row n 0.6 $y_clock_n 0.42 0.35 {VSS CLKB EVAL} -1 clock [list VSS $vss_bottom]

# The tail stands upright on the axis, gate contacted on both sides, so that it looks the same
# from either half.
set gate_y [expr {$y_tail + 1.0}]
rect ndiff -0.21 $y_tail 0.21 [expr {$y_tail + 2.0}]
rect poly -0.705 [expr {$y_tail + 0.5}] 0.705 [expr {$y_tail + 1.5}]
rect nfet -0.21 [expr {$y_tail + 0.5}] 0.21 [expr {$y_tail + 1.5}]
foreach {y reach} [list [expr {$y_tail + 0.25}] $vss_bottom [expr {$y_tail + 1.75}] [expr {$y_pair_low + $pair_finger / 2.0}]] {
    rect ndc -0.085 [expr {$y - 0.085}] 0.085 [expr {$y + 0.085}]
    rect li -0.085 [expr {$y - 0.165}] 0.085 [expr {$y + 0.165}]
    rect mcon -0.085 [expr {$y - 0.085}] 0.085 [expr {$y + 0.085}]
    rect m1 -0.13 $y 0.13 $reach
    rect m1 -0.13 [expr {$y - 0.16}] 0.13 [expr {$y + 0.16}]
}
foreach x {-0.54 0.54} {
    rect pc [expr {$x - 0.085}] [expr {$gate_y - 0.085}] [expr {$x + 0.085}] [expr {$gate_y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$gate_y - 0.175}] [expr {$x + 0.085}] [expr {$gate_y + 0.175}]
    rect mcon [expr {$x - 0.085}] [expr {$gate_y - 0.085}] [expr {$x + 0.085}] [expr {$gate_y + 0.085}]
    via1 $x $gate_y
}
rect m2 -0.7 [expr {$gate_y - 0.15}] 0.7 [expr {$gate_y + 0.15}]

# input pair M13 (A), M14 (B): AB over BA, lvt dummies
row lvt -2.25 $y_pair_low $pair_finger 1.5 {INTP INP TAIL INN INTN} -1 pair_low
row lvt -2.25 $y_pair_high $pair_finger 1.5 {INTN INN TAIL INP INTP} 1 pair_high
rect m1 -0.13 [expr {$y_pair_low + $pair_finger / 2.0}] 0.13 [expr {$y_pair_high + $pair_finger / 2.0}]
foreach x {-5.15 2.65} {
    set tap [expr {$x < 0 ? -$ring : $ring}]
    dummy lvt $x $y_pair_low $pair_finger 1.5 -1 $tap
    dummy lvt $x $y_pair_high $pair_finger 1.5 1 $tap
}

# nfet latch M11 (A), M12 (B): AB over BA, dummies
row n -2.0 $y_nlatch_low 1.0 0.5 {INTP LATN LATP} 1 nlatch_low
row n 0.5 $y_nlatch_low 1.0 0.5 {LATN LATP INTN} 1 nlatch_low
row n -2.0 $y_nlatch_high 1.0 0.5 {INTN LATP LATN} 1 nlatch_high
row n 0.5 $y_nlatch_high 1.0 0.5 {LATP LATN INTP} 1 nlatch_high
foreach x {-3.9 2.4} {
    set tap [expr {$x < 0 ? -$ring : $ring}]
    dummy n $x $y_nlatch_low 1.0 0.5 1 $tap
    dummy n $x $y_nlatch_high 1.0 0.5 1 $tap
}

# Reset pfets M5 to M8 sit next to the nfets to keep the INT trunks short. One li strap on the
# far side joins their gates.
row p -3.3 $y_reset 0.42 0.15 {INTP EVAL VDDA EVAL LATP} 1 reset [list VDDA $vdda_low]
set reset_left [lindex $gates 0]
row p 1.5 $y_reset 0.42 0.15 {LATN EVAL VDDA EVAL INTN} 1 reset [list VDDA $vdda_low]
set reset_strap [lindex $gates 1]
rect li [expr {$reset_left - 0.165}] [expr {$reset_strap - 0.085}] \
    [expr {[lindex $gates end-1] + 0.165}] [expr {$reset_strap + 0.085}]

# pfet latch M9 (A), M10 (B): AB over BA, dummies
row p -1.25 $y_platch_low 1.0 0.5 {LATP LATN VDDA LATP LATN} 1 platch_low [list VDDA [expr {$y_platch_high + 0.5}]]
row p -1.25 $y_platch_high 1.0 0.5 {LATN LATP VDDA LATN LATP} 1 platch_high [list VDDA $vdda_high]
foreach x {-3.15 1.65} {
    set tap [expr {$x < 0 ? -$ring : $ring}]
    dummy p $x $y_platch_low 1.0 0.5 1 $tap
    dummy p $x $y_platch_high 1.0 0.5 1 $tap
}

# SR latch: M16, M17 and the OUTN nor2 (M24 to M27) left, mirrors right. A pfet and an nfet at
# the same x always share a net, so their stubs can meet.
row p -4.55 [expr {$y_sr_p - 0.42}] 0.42 0.35 {SETP LATP VDDA} 1 sr [list VDDA $vdda_high]
row p -2.7 [expr {$y_sr_p - 0.84}] 0.84 0.35 {VDDA OUTP - SETP OUTN} 1 sr [list VDDA $vdda_high]
row p 0.5 [expr {$y_sr_p - 0.84}] 0.84 0.35 {OUTP SETN - OUTN VDDA} 1 sr [list VDDA $vdda_high]
row p 3.2 [expr {$y_sr_p - 0.42}] 0.42 0.35 {VDDA LATN SETN} 1 sr [list VDDA $vdda_high]
row n -4.55 $y_sr_n 0.84 0.35 {SETP LATP VSS} -1 sr [list VSS $vss_top]
row n -2.7 $y_sr_n 0.42 0.35 {VSS OUTP OUTN SETP VSS} -1 sr [list VSS $vss_top]
row n 0.5 $y_sr_n 0.42 0.35 {VSS SETN OUTP OUTN VSS} -1 sr [list VSS $vss_top]
row n 3.2 $y_sr_n 0.84 0.35 {VSS LATN SETN} -1 sr [list VSS $vss_top]

# tracks out to the trunks, OUTN and OUTP over the same span
foreach key [lsort [array names span]] {
    lassign [split $key ,] net y
    set xs $span($key)
    if {[dict exists $trunk $net]} {
        foreach sign {-1 1} {
            set half {}
            foreach x $xs {
                if {$x * $sign > 0} {
                    lappend half $x
                }
            }
            if {$half eq ""} {
                continue
            }
            set end [trunk_x $net $sign]
            lappend landing($net,$sign) $y
            via2 $end $y
            lappend half $end
            rect m2 [expr {[tcl::mathfunc::min {*}$half] - 0.2}] [expr {$y - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$half] + 0.2}] [expr {$y + 0.15}]
        }
    } else {
        if {$net in {OUTN OUTP}} {
            set xs {-2.025 2.025}
        }
        if {$net eq "EVAL"} {
            lappend xs 0.0
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }
}

# links, each as wide as its wider trunk, and trunks that all span the links
set low [expr {$at(links,LATP,-1) - 0.2}]
set high [expr {$at(links,LATN,-1) + 0.2}]
foreach net [dict keys $trunk] {
    set y $at(links,$net,-1)
    foreach sign {-1 1} {
        via2 [trunk_x $net $sign] $y
        lappend landing($net,$sign) $low $y $high
    }
    set reach [expr {max(-[trunk_x $net -1], [trunk_x $net 1]) + 0.2}]
    rect m2 -$reach [expr {$y - 0.15}] $reach [expr {$y + 0.15}]
}

foreach net [dict keys $trunk] {
    foreach sign {-1 1} {
        set x [trunk_x $net $sign]
        set ys $landing($net,$sign)
        rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

# EVAL trunk on the axis
set eval_low $at(clock,EVAL,1)
via2 0.0 $eval_low
via2 0.0 $gate_y
rect mcon -0.085 [expr {$reset_strap - 0.085}] 0.085 [expr {$reset_strap + 0.085}]
rect m1 -0.145 [expr {$reset_strap - 0.115}] 0.145 [expr {$reset_strap + 0.115}]
via1 0.0 $reset_strap
via2 0.0 $reset_strap
rect m3 -0.2 [expr {$eval_low - 0.2}] 0.2 [expr {$reset_strap + 0.2}]

# Taps and supplies. VDDA has its strap on the left and VSS on the right, and every rail reaches
# past the trunks on both sides, so the trunks see the same metal either way.
rail n -2.1 2.1 $vdda_bottom [list -$strap $rail_end]
rail p -8.005 8.005 $vss_bottom [list -$rail_end $strap]
rail p -8.005 8.005 $vss_middle [list -$rail_end $strap]
rail p -5.0 5.0 $vss_top [list -$rail_end $strap]
rail n -8.005 8.005 $vdda_low [list -$strap $rail_end]
rail n -8.005 8.005 $vdda_high [list -$strap $rail_end]
foreach x [list -$ring $ring] {
    strip p [expr {$x - 0.205}] [expr {$vss_bottom - 0.205}] [expr {$x + 0.205}] [expr {$vss_middle + 0.205}]
    strip n [expr {$x - 0.205}] [expr {$vdda_low - 0.205}] [expr {$x + 0.205}] [expr {$vdda_high + 0.205}]
}
rect nwell -2.3 [expr {$vdda_bottom - 0.4}] 2.3 [expr {$y_clock_p + 0.6}]
rect nwell -8.25 $well_low 8.25 $well_high
foreach {x low high} [list -$strap $vdda_bottom $vdda_high $strap $vss_bottom $vss_top] {
    rect m1 [expr {$x - 0.2}] [expr {$low - 0.205}] [expr {$x + 0.2}] [expr {$high + 0.205}]
}

# ports, then inner nets that benches probe
set middle [expr {($vss_middle + $vdda_low) / 2.0}]
pin VDDA m1 [expr {-$strap - 0.2}] [expr {$middle - 0.5}] [expr {-$strap + 0.2}] [expr {$middle + 0.5}]
pin VSS m1 [expr {$strap - 0.2}] [expr {$middle - 0.5}] [expr {$strap + 0.2}] [expr {$middle + 0.5}]
set y [expr {$y_pair_low + $pair_finger / 2.0}]
pin INP m3 [expr {[trunk_x INP -1] - 0.2}] $y [expr {[trunk_x INP -1] + 0.2}] [expr {$y + 0.4}]
pin INN m3 [expr {[trunk_x INN 1] - 0.2}] $y [expr {[trunk_x INN 1] + 0.2}] [expr {$y + 0.4}]
set y $at(clock,CLK,-1)
pin CLK m2 -1.475 [expr {$y - 0.15}] -1.075 [expr {$y + 0.15}]
set y $at(sr,OUTN,-1)
pin OUTN m2 -2.225 [expr {$y - 0.15}] -1.825 [expr {$y + 0.15}]
set y $at(sr,OUTP,1)
pin OUTP m2 1.825 [expr {$y - 0.15}] 2.225 [expr {$y + 0.15}]
set y [expr {$y_nlatch_high + 0.5}]
foreach net {INTP INTN LATP LATN} {
    set x [trunk_x $net -1]
    pin $net m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.4}]
}

write_cell comparator
