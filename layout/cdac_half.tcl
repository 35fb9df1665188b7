set bits {B8 256 B7 128 B6 64 B5 32 B4 16 B3 8 B2 4 B1 2 B0 1 BL 1}
set side 25
set pitch 7.0

# table check: B8 to B0 binary, then the spare unit BL
if {[dict keys $bits] ne {B8 B7 B6 B5 B4 B3 B2 B1 B0 BL}} {
    puts stderr "cdac_half: the bit table must list B8 to B0 and then BL, not [dict keys $bits]"
    exit 1
}
dict for {bit count} $bits {
    set needed [expr {$bit eq "BL" ? 1 : 1 << [string index $bit 1]}]
    if {$count != $needed} {
        puts stderr "cdac_half: $bit has $count units, the binary array needs $needed"
        exit 1
    }
}

# Sites are indexed from the centre (row, column in -12 .. 12). The ring is |index| = 12, and the
# interior splits into the centre, 22 axis pairs (k, 0) (-k, 0) and (0, k) (0, -k), and 121
# groups of four mirror images (i, j) (-i, j) (i, -j) (-i, -j).
set half [expr {($side - 1) / 2}]
set inner [expr {$half - 1}]
array set net {}
for {set i -$half} {$i <= $half} {incr i} {
    for {set j -$half} {$j <= $half} {incr j} {
        if {abs($i) == $half || abs($j) == $half} {
            set net($i,$j) VSS
        }
    }
}

# B0 takes the centre and BL the site above it, so BL alone is one pitch off centre
set net(0,0) B0
set net(1,0) BL
set net(-1,0) VSS

# groups of four, nearest the centre first, each to the bit furthest behind its share
set groups {}
for {set i 1} {$i <= $inner} {incr i} {
    for {set j 1} {$j <= $inner} {incr j} {
        lappend groups [list [expr {$i * $i + $j * $j}] $i $j]
    }
}
set groups [lsort -integer -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $groups]]]
set shares {}
dict for {bit count} $bits {
    if {$count >= 4} {
        dict set shares $bit [expr {$count / 4}]
    }
}
set surplus [expr {[tcl::mathop::+ {*}[dict values $shares]] - [llength $groups]}]
dict incr shares B8 [expr {-$surplus}]
set total [tcl::mathop::+ {*}[dict values $shares]]
set placed [dict map {bit count} $shares {expr 0}]
set index 0
foreach group $groups {
    incr index
    set best ""
    dict for {bit count} $shares {
        set lag [expr {double($count) * $index / $total - [dict get $placed $bit]}]
        if {$best eq "" || $lag > $best_lag} {
            set best $bit
            set best_lag $lag
        }
    }
    dict incr placed $best
    lassign $group radius i j
    foreach {si sj} {1 1 -1 1 1 -1 -1 -1} {
        set net([expr {$si * $i}],[expr {$sj * $j}]) $best
    }
}

# axis pairs: B1 next to the centre, then the units of B8 that did not fit in groups of four,
# then dummies out to the ring
set pairs [list B1]
for {set k 0} {$k < $surplus * 2} {incr k} {
    lappend pairs B8
}
set slot 0
for {set k 1} {$k <= $inner} {incr k} {
    foreach {ai aj} [list 0 $k $k 0] {
        if {[info exists net($ai,$aj)]} {
            continue
        }
        set bit [expr {$slot < [llength $pairs] ? [lindex $pairs $slot] : "VSS"}]
        set net($ai,$aj) $bit
        set net([expr {-$ai}],[expr {-$aj}]) $bit
        incr slot
    }
}

# placement table, row and column from the lower left corner
set used [dict map {bit count} $bits {expr 0}]
for {set row 0} {$row < $side} {incr row} {
    for {set column 0} {$column < $side} {incr column} {
        set site [expr {$row - $half}],[expr {$column - $half}]
        puts "site $row $column $net($site)"
        if {$net($site) ne "VSS"} {
            dict incr used $net($site)
        }
    }
}
dict for {bit count} $bits {
    if {[dict get $used $bit] != $count} {
        puts stderr "cdac_half: placed [dict get $used $bit] units of $bit against $count in the table"
        exit 1
    }
}

# tclsh stops here with the table, Magic goes on to draw
if {![namespace exists ::magic]} {
    exit 0
}

# drawing

source [file join [file dirname [file normalize [info script]]] common cell.tcl]
begin_cell cdac_half

# Offsets inside a site, from its lower left corner. Each bottom plate reaches down and up
# towards the next row, 1.34 um short of that row's MIM and 0.4 um from its plate.
set capm_low 1.5
set capm_high 5.5
set plate_low_x 1.36
set plate_high_x 5.64
set plate_low_y 0.16
set plate_high_y 6.76
set track_first 1.5
set track_last 5.36
set bar_first -1.0
set bar_pitch 0.7
set stub_column 7
set order {VSS BL B0 B1 B2 B3 B4 B5 B6 B7 B8}

# Bottom wiring: under each column a met1 track for every bit that the column holds, spread
# evenly between two VSS rails in met1 and met2, with a met2 rung joining the rails in every gap
# between rows. The plates and the rungs cover the tracks everywhere inside the array. The outer
# lines of a bus take the fringe of the top-plate straps, so neither outer line may be a bit.
for {set column 0} {$column < $side} {incr column} {
    set bits_here {}
    foreach name [lrange $order 1 end] {
        for {set row 0} {$row < $side} {incr row} {
            if {$net([expr {$row - $half}],[expr {$column - $half}]) eq $name} {
                lappend bits_here $name
                break
            }
        }
    }
    set x [expr {$column * $pitch + $track_first}]
    set rails($column) [list $x]
    if {[llength $bits_here] > 0} {
        set span [expr {$track_last - $track_first}]
        set slot 1
        foreach name $bits_here {
            set offset [expr {round($span * $slot / ([llength $bits_here] + 1) / 0.005) * 0.005}]
            set track($column,$name) [expr {$x + $offset}]
            incr slot
        }
        lappend rails($column) [expr {$x + $span}]
    }
}

# units and dummies
for {set row 0} {$row < $side} {incr row} {
    for {set column 0} {$column < $side} {incr column} {
        set name $net([expr {$row - $half}],[expr {$column - $half}])
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]

        rect m3 [expr {$x + $plate_low_x}] [expr {$y + $plate_low_y}] [expr {$x + $plate_high_x}] [expr {$y + $plate_high_y}]
        rect mimcap [expr {$x + $capm_low}] [expr {$y + $capm_low}] [expr {$x + $capm_high}] [expr {$y + $capm_high}]

        if {$name eq "VSS"} {
            # dummy: top plate down to its own bottom plate, bottom plate onto the rail
            rect mimcc [expr {$x + 5.10}] [expr {$y + 1.58}] [expr {$x + 5.42}] [expr {$y + 1.90}]
            rect via3 [expr {$x + 5.10}] [expr {$y + 1.10}] [expr {$x + 5.42}] [expr {$y + 1.42}]
            rect m4 [expr {$x + 5.095}] [expr {$y + 1.095}] [expr {$x + 5.425}] [expr {$y + 1.905}]
            set rx [lindex $rails($column) 0]
            rect via2 $rx [expr {$y + 1.08}] [expr {$rx + 0.28}] [expr {$y + 1.36}]
        } else {
            # unit: contact at the centre under the row strap, bottom plate down to its track
            rect mimcc [expr {$x + 3.34}] [expr {$y + 3.34}] [expr {$x + 3.66}] [expr {$y + 3.66}]
            set tx $track($column,$name)
            rect m2 $tx [expr {$y + 0.5}] [expr {$tx + 0.28}] [expr {$y + 1.44}]
            rect via2 $tx [expr {$y + 1.08}] [expr {$tx + 0.28}] [expr {$y + 1.36}]
            rect via1 [expr {$tx + 0.01}] [expr {$y + 0.6}] [expr {$tx + 0.27}] [expr {$y + 0.86}]
            set top($column,$name) $y
        }
    }
}

# rails and rungs
set rail_top [expr {($side - 1) * $pitch + 1.44}]
set bar_x {}
for {set column 0} {$column < $side} {incr column} {
    foreach rx $rails($column) {
        rect m2 $rx [expr {$bar_first - 0.15}] [expr {$rx + 0.28}] $rail_top
        dict lappend bar_x VSS $rx [expr {$rx + 0.28}]
    }
    if {[llength $rails($column)] > 1} {
        lassign $rails($column) left right
        foreach rx $rails($column) {
            rect m1 [expr {$rx + 0.01}] [expr {$bar_first - 0.2}] [expr {$rx + 0.27}] $rail_top
            rect via1 [expr {$rx + 0.01}] [expr {$bar_first - 0.13}] [expr {$rx + 0.27}] [expr {$bar_first + 0.13}]
        }
        for {set row 0} {$row < $side - 1} {incr row} {
            set y [expr {$row * $pitch}]
            rect m2 $left [expr {$y + 6.6}] [expr {$right + 0.28}] [expr {$y + 7.3}]
        }
    }
}

# bit tracks down to their met2 bars below the array, one bar per net
foreach name [array names track] {
    lassign [split $name ,] column bit
    set tx $track($name)
    set bar_y [expr {$bar_first - [lsearch $order $bit] * $bar_pitch}]
    rect m1 [expr {$tx + 0.01}] [expr {$bar_y - 0.2}] [expr {$tx + 0.27}] [expr {$top($name) + 0.96}]
    rect via1 [expr {$tx + 0.01}] [expr {$bar_y - 0.13}] [expr {$tx + 0.27}] [expr {$bar_y + 0.13}]
    dict lappend bar_x $bit $tx [expr {$tx + 0.28}]
}

# Each bar leaves through a met1 stub in a column gap, where no track runs, to a pin on the
# bottom edge.
set edge [expr {$bar_first - [llength $order] * $bar_pitch - 0.3}]
set slot 0
foreach name $order {
    set bar_y [expr {$bar_first - $slot * $bar_pitch}]
    set stub_x [expr {($stub_column + $slot) * $pitch}]
    set xs [concat [dict get $bar_x $name] [expr {$stub_x - 0.15}] [expr {$stub_x + 0.15}]]
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    rect m2 $low [expr {$bar_y - 0.15}] $high [expr {$bar_y + 0.15}]
    rect m1 [expr {$stub_x - 0.15}] $edge [expr {$stub_x + 0.15}] [expr {$bar_y + 0.2}]
    rect via1 [expr {$stub_x - 0.13}] [expr {$bar_y - 0.13}] [expr {$stub_x + 0.13}] [expr {$bar_y + 0.13}]
    pin $name m1 [expr {$stub_x - 0.15}] $edge [expr {$stub_x + 0.15}] [expr {$edge + 0.3}]
    incr slot
}

# Top plate: a met4 strap along every row of units, over the middle of the MIMs, joined by a
# spine outside each side of the ring and a bar above it. A strap over the units keeps the bottom
# wiring under the plates' own met3, and no top-plate metal lies over a gap between plates.
set strap_top [expr {$side * $pitch + 1.5}]
set spine_low -1.3
set spine_high [expr {$side * $pitch + 1.3}]
for {set row 1} {$row < $side - 1} {incr row} {
    set y [expr {$row * $pitch}]
    rect m4 $spine_low [expr {$y + 3.3}] $spine_high [expr {$y + 3.7}]
}
rect m4 $spine_low [expr {$pitch + 3.3}] [expr {$spine_low + 1.0}] $strap_top
rect m4 [expr {$spine_high - 1.0}] [expr {$pitch + 3.3}] $spine_high $strap_top
rect m4 $spine_low [expr {$strap_top - 1.0}] $spine_high $strap_top
set middle [expr {$side * $pitch / 2.0}]
pin TOP m4 [expr {$middle - 0.5}] [expr {$strap_top - 1.0}] [expr {$middle + 0.5}] $strap_top

# substrate tie: a tap ring in diffusion and li around the whole array, tied to the VSS stub,
# so that the substrate under the array extracts as VSS and not as a floating node
set ring_low_x -2.0
set ring_low_y [expr {$edge - 2.0}]
set ring_high_x [expr {$side * $pitch + 2.0}]
set ring_high_y [expr {$strap_top + 2.0}]
foreach {x1 y1 x2 y2} [list \
        $ring_low_x $ring_low_y $ring_high_x [expr {$ring_low_y + 0.41}] \
        $ring_low_x [expr {$ring_high_y - 0.41}] $ring_high_x $ring_high_y \
        $ring_low_x $ring_low_y [expr {$ring_low_x + 0.41}] $ring_high_y \
        [expr {$ring_high_x - 0.41}] $ring_low_y $ring_high_x $ring_high_y] {
    rect psd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
}
for {set x [expr {$ring_low_x + 1.0}]} {$x < $ring_high_x - 1.0} {set x [expr {$x + 2.0}]} {
    foreach y [list $ring_low_y [expr {$ring_high_y - 0.41}]] {
        rect psc [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$y + 0.29}]
    }
}
for {set y [expr {$ring_low_y + 1.0}]} {$y < $ring_high_y - 1.0} {set y [expr {$y + 2.0}]} {
    foreach x [list $ring_low_x [expr {$ring_high_x - 0.41}]] {
        rect psc [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$y + 0.29}]
    }
}
set stub_x [expr {($stub_column + [lsearch $order VSS]) * $pitch}]
rect m1 [expr {$stub_x - 0.15}] [expr {$ring_low_y + 0.045}] [expr {$stub_x + 0.15}] $edge
rect mcon [expr {$stub_x - 0.085}] [expr {$ring_low_y + 0.12}] [expr {$stub_x + 0.085}] [expr {$ring_low_y + 0.29}]

write_cell cdac_half
