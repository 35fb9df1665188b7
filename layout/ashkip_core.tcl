source [file join [file dirname [file normalize [info script]]] common cell.tcl]
begin_cell ashkip_core

# readonly keeps the leaves' GDS unchanged when the core is written
gds readonly true
foreach leaf {cdac_half comparator top_reset dac_switch tgate} {
    set path $root/build/layout/$leaf.gds
    if {![file exists $path]} {
        error "ashkip_core: $path is missing, build the leaves first"
    }
    gds read $path
}
load ashkip_core
box values 0 0 0 0

# The P half lies at negative x. The N half is its mirror image about x = 0, drawn by the same
# procedures with mirror set to -1.
set mirror 1

proc place {cell orientation x y} {
    global mirror
    if {$mirror < 0} {
        set orientation [dict get {"" h v 180} $orientation]
    }
    set x [expr {$mirror * $x}]
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    }
}

proc side {layer x1 y1 x2 y2 {action paint}} {
    global mirror
    set x1 [expr {$mirror * $x1}]
    set x2 [expr {$mirror * $x2}]
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    $action $layer
}

proc square {layer x y half_x half_y} {
    side $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# contacts at one point from layer first up to layer last, with their pads
proc stack {x y first last} {
    set order {li m1 m2 m3 m4}
    set low [lsearch $order $first]
    set high [lsearch $order $last]
    set cuts {mcon 0.085 via1 0.13 via2 0.14 via3 0.16}
    set pads {m1 {0.13 0.16} m2 {0.185 0.15} m3 {0.17 0.17} m4 {0.17 0.17}}
    for {set level $low} {$level < $high} {incr level} {
        set cut [lindex [dict keys $cuts] $level]
        set half [dict get $cuts $cut]
        square $cut $x $y $half $half
    }
    for {set level [expr {max($low, 1)}]} {$level <= $high} {incr level} {
        set metal [lindex $order $level]
        lassign [dict get $pads $metal] half_x half_y
        if {$metal eq "m3" && $level < $high} {
            set half_y 0.19
        }
        square $metal $x $y $half_x $half_y
    }
}

# vertical met3 line, 0.34 um wide
proc riser {x y1 y2} {
    side m3 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.17}] [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.17}]
}

# horizontal met2 track through the given x
proc track {y args} {
    side m2 [expr {[tcl::mathfunc::min {*}$args] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$args] + 0.2}] [expr {$y + 0.15}]
}

# floorplan
set array_x -193.125
set array_y 28.5
set row_x -131.83
set pitch 5.23
set edge_low -15.23
set edge_left [expr {$array_x - 2.125}]

# Each slice holds one dac_switch on the row at y = 0 and one tgate above it, turned over so
# that both share the VDD rail. The tgate sits 1.84 um in, where its tap contacts fall on the
# dac_switch's own, and B (x = 2.80) is joined to BOT (x = 2.96) by their riser.
set slice_bits {BL B0 B1 B2 B3 B4 B5 B6 B6 B7 B7 B7 B7 B8 B8 B8 B8 B8 B8 B8 B8}
set bit_order {BL B0 B1 B2 B3 B4 B5 B6 B7 B8}
set tgate_top 9.37
set bot_y 2.775
set b_y 6.30
set d_y 1.85

# code drivers in a kit row below, turned over so that VGND faces the switches
set kit_y -1.0
set kit_cells {
    BL buf_1 inv_1 B0 buf_1 inv_1 B1 buf_1 inv_1 B2 buf_1 inv_1 B3 buf_1 inv_1 B4 buf_1 inv_1
    B5 buf_1 inv_1 B6 buf_1 inv_1 B7 buf_2 inv_2 B8 buf_4 inv_4
}

# input and output contact points of each kit cell, in the cell's own coordinates
set pins {
    inv_1 {0.485 1.195 0.885 0.55} inv_2 {0.27 1.2 0.69 0.55} inv_4 {0.5 1.2 1.57 0.55}
    buf_1 {0.275 1.17 1.165 0.55} buf_2 {0.26 1.17 1.19 0.55} buf_4 {0.28 1.195 1.1 0.55}
    dlygate4sd3_1 {0.43 1.3 3.4 0.55}
}

# Tracks between the switches and the array, one per bit, and below the kit row one per code
# input and per shared control net.
proc bit_track {bit} {
    global bit_order
    return [expr {10.25 + 0.7 * [lsearch $bit_order $bit]}]
}
proc low_track {net} {
    set order {TRK_DELAYED HOLD TRK C9 C8 C7 C6 C5 C4 C3 C2 C1 C0}
    return [expr {-4.6 - 0.7 * [lsearch $order $net]}]
}
proc code_pin_x {bit} {
    return [expr {3.4 + 0.8 * (9 - $bit)}]
}

# kit cell turned over on the row, with its input and output stacks
proc kit_cell {name x} {
    global kit_y pins
    place sky130_fd_sc_hd__$name v $x $kit_y
    lassign [dict get $pins $name] in_x in_y out_x out_y
    set in [list [expr {$x + $in_x}] [expr {$kit_y - $in_y}]]
    set out [list [expr {$x + $out_x}] [expr {$kit_y - $out_y}]]
    stack {*}$in li m3
    stack {*}$out li m3
    return [list {*}$in {*}$out]
}

proc half {} {
    global mirror array_x array_y row_x pitch slice_bits bit_order tgate_top bot_y b_y d_y
    global kit_y kit_cells edge_left
    set n_half [expr {$mirror < 0}]

    place cdac_half "" $array_x $array_y

    # slices, with BOT and B up to their bit's track
    set risers {}
    for {set i 0} {$i < [llength $slice_bits]} {incr i} {
        set x [expr {$row_x + $i * $pitch}]
        set bit [lindex $slice_bits $i]
        place dac_switch "" $x 0
        place tgate v [expr {$x + 1.84}] $tgate_top
        set column [expr {$x + 2.96}]
        stack $column $bot_y m1 m3
        stack [expr {$x + 2.80}] $b_y m1 m3
        riser $column $bot_y [bit_track $bit]
        stack $column [bit_track $bit] m2 m3
        dict lappend risers $bit $column

        # D joins the switches of one bit
        if {$i > 0 && [lindex $slice_bits [expr {$i - 1}]] eq $bit} {
            side m2 [expr {$x - $pitch + 4.755}] 1.70 [expr {$x + 1.165}] 2.0
        }
    }

    # array pins down to the tracks, and VSS down to the tgate rail
    set stub_x [expr {$array_x + 56.0}]
    foreach bit $bit_order {
        set y [bit_track $bit]
        side m1 [expr {$stub_x - 0.15}] [expr {$y - 0.16}] [expr {$stub_x + 0.15}] [expr {$array_y - 9.0}]
        stack $stub_x $y m1 m2
        track $y $stub_x {*}[dict get $risers $bit]
        set stub_x [expr {$stub_x + 7.0}]
    }
    set vss_x [expr {$array_x + 49.0}]
    side m1 [expr {$vss_x - 0.15}] [expr {$tgate_top - 0.3}] [expr {$vss_x + 0.15}] [expr {$array_y - 9.0}]

    # code drivers, each with a tap on its left, under the first slice of its bit
    set inputs {}
    foreach {bit p_cell n_cell} $kit_cells {
        set x [expr {$row_x + [lsearch $slice_bits $bit] * $pitch + 1.0}]
        place sky130_fd_sc_hd__tapvpwrvgnd_1 v [expr {$x - 0.46}] $kit_y
        if {$n_half && $bit eq "BL"} {
            # the spare unit of the N half always takes VDD as its code
            set out_x [expr {$x + 1.165}]
            stack $out_x -3.72 m1 m3
            riser $out_x -3.72 $d_y
            stack $out_x $d_y m2 m3
            continue
        }
        lassign [kit_cell [expr {$n_half ? $n_cell : $p_cell}] $x] in_x in_y out_x out_y
        riser $out_x $out_y $d_y
        stack $out_x $d_y m2 m3
        if {$bit eq "BL"} {
            set code C0
        } else {
            set code C[expr {[string index $bit 1] + 1}]
        }
        set y [low_track $code]
        riser $in_x $in_y $y
        stack $in_x $y m2 m3
        dict set inputs $code $in_x
    }

    # VINP or VINN along the tgate row's A line to the outer edge
    side m2 $edge_left 5.52 [expr {$row_x + [llength $slice_bits] * $pitch}] 5.82

    # outer supply straps down to the bars
    riser -140.0 9.13 -12.0
    stack -140.0 9.13 m1 m3
    stack -140.0 -0.38 m1 m3
    stack -140.0 -12.0 m3 m4
    riser -141.0 4.16 -9.0
    stack -141.0 4.16 m1 m3
    stack -141.0 -3.72 m1 m3
    stack -141.0 -9.0 m3 m4

    return $inputs
}

set inputs_p [half]
set mirror -1
set inputs_n [half]
set mirror 1

# rails and shared lines of both halves, continuous across the middle
set rail_x [expr {$array_x + 48.7}]
rect m1 $rail_x 8.89 [expr {-$rail_x}] 9.37
rect m1 -141.3 -1.24 141.3 0.48
rect m1 -141.3 3.92 141.3 4.40
rect m1 -141.3 -3.96 141.3 -3.48
foreach {low high} {0.75 1.05 1.225 1.525 2.15 2.45 3.10 3.40 6.775 7.075 7.265 7.565} {
    rect m2 $row_x $low [expr {-$row_x}] $high
}

# supply bars along the bottom edge, with straps from the rails in the middle
rect m4 -141.3 -10.0 141.3 -8.0
rect m4 -141.3 -13.0 141.3 -11.0
riser -21.2 9.13 -12.0
stack -21.2 9.13 m1 m3
stack -21.2 -0.38 m1 m3
stack -21.2 -12.0 m3 m4
riser 21.2 4.16 -9.0
stack 21.2 4.16 m1 m3
stack 21.2 -3.72 m1 m3
stack 21.2 -9.0 m3 m4

# code inputs, each from its pin on the bottom edge to both drivers
for {set bit 0} {$bit <= 9} {incr bit} {
    set y [low_track C$bit]
    set x [code_pin_x $bit]
    set ends [list $x [dict get $inputs_p C$bit]]
    if {[dict exists $inputs_n C$bit]} {
        lappend ends [expr {-[dict get $inputs_n C$bit]}]
    }
    track $y {*}$ends
    riser $x $edge_low $y
    stack $x $y m2 m3
}

# comparator and top-plate reset on the axis
place comparator "" 0 26.5
place top_reset "" -1.34 10.24

# control cells in the middle of the kit row
place sky130_fd_sc_hd__tapvpwrvgnd_1 v -20.5 $kit_y
lassign [kit_cell dlygate4sd3_1 -20.04] delay_in_x delay_in_y delay_x delay_y
lassign [kit_cell buf_4 -14.3] en_in_x en_in_y en_x en_y
lassign [kit_cell inv_4 -11.54] enb_in_x enb_in_y enb_x enb_y
place sky130_fd_sc_hd__tapvpwrvgnd_1 v -9.24 $kit_y
lassign [kit_cell buf_4 -8.78] hold_in_x hold_in_y hold_x hold_y
lassign [kit_cell inv_4 -6.02] holdb_in_x holdb_in_y holdb_x holdb_y
place sky130_fd_sc_hd__tapvpwrvgnd_1 v 14.05 $kit_y
lassign [kit_cell inv_2 14.51] reset_in_x reset_in_y reset_x reset_y

# TRK to the delay gate, the reset inverter and RST, and its delayed copy to EN and ENB
set y [low_track TRK_DELAYED]
track $y $delay_x $en_in_x $enb_in_x
foreach {x from} [list $delay_x $delay_y $en_in_x $en_in_y $enb_in_x $enb_in_y] {
    riser $x $from $y
    stack $x $y m2 m3
}
set y [low_track TRK]
track $y $delay_in_x -2.2 $reset_in_x
foreach {x from} [list $delay_in_x $delay_in_y $reset_in_x $reset_in_y] {
    riser $x $from $y
    stack $x $y m2 m3
}
riser -2.2 $edge_low 9.87
stack -2.2 $y m2 m3
stack -2.2 9.87 m2 m3
rect m2 -2.385 9.72 0.13 10.02
stack 0 9.87 m1 m2

# HOLD from its pin to both buffers
set y [low_track HOLD]
track $y $hold_in_x $holdb_in_x -3.3
foreach {x from} [list $hold_in_x $hold_in_y $holdb_in_x $holdb_in_y] {
    riser $x $from $y
    stack $x $y m2 m3
}
riser -3.3 $edge_low $y
stack -3.3 $y m2 m3

# buffered controls up to the lines of both rows
foreach {x from to} [list $en_x $en_y 7.415 $enb_x $enb_y 6.925 $hold_x $hold_y 2.30 $holdb_x $holdb_y 1.375] {
    riser $x $from $to
    stack $x $to m2 m3
}

# references and VCM from their pins
riser 1.1 $edge_low 0.9
stack 1.1 0.9 m2 m3
riser 2.2 $edge_low 3.25
stack 2.2 3.25 m2 m3
riser 0 $edge_low 14.54
stack 0 14.54 m2 m3

# RSTB and VDD of top_reset leave to the right, under the TOPN shield
stack 0 23.21 m1 m2
rect m2 -0.185 23.06 15.385 23.36
stack 15.2 23.21 m2 m3
riser 15.2 $reset_y 23.21
rect m1 1.5 23.78 16.17 24.19
stack 16.0 23.985 m1 m3
riser 16.0 4.16 23.985
stack 16.0 4.16 m1 m3

# CMPCLK up the left side and in under the TOPP shield
riser -15.2 $edge_low 28.945
stack -15.2 28.945 m2 m3
rect m2 -15.385 28.795 -1.275 29.095

# VDDA and CMP up to their pins above the comparator
stack -10.0 75.0 m1 m3
riser -10.0 75.0 85.8
stack 2.025 79.285 m2 m3
riser 2.025 79.285 85.8

# Top-plate routes, mirror images of each other: from the array's inner spine to the comparator's
# input trunk, down beside the comparator and across to top_reset's strap, in met4 between VSS
# lines in met4 over a VSS plane in met3. The plane keeps 1.34 um from the array's MIM.
set segments {
    {-17.3 48.6 -9.035 48.6}
    {-12.6 21.84 -12.6 48.6}
    {-12.6 21.84 -0.495 21.84}
}
set shield_ends {-9.2 -9.2 -0.93}
set plane_ends {-9.5 -9.5 -0.93}

proc grown {segment by} {
    lassign $segment x1 y1 x2 y2
    return [list [expr {min($x1, $x2) - $by}] [expr {min($y1, $y2) - $by}] \
        [expr {max($x1, $x2) + $by}] [expr {max($y1, $y2) + $by}]]
}

foreach mirror {1 -1} {
    foreach segment $segments shield_end $shield_ends plane_end $plane_ends {
        lassign [grown $segment 1.3] x1 y1 x2 y2
        side m4 [expr {max($x1, -16.525)}] $y1 [expr {min($x2, $shield_end)}] $y2
        side m3 [expr {max($x1, -18.28)}] $y1 [expr {min($x2, $plane_end)}] $y2
    }
}
foreach mirror {1 -1} {
    foreach segment $segments {
        side m4 {*}[grown $segment 0.8] erase
    }
}
foreach mirror {1 -1} {
    foreach segment $segments {
        side m4 {*}[grown $segment 0.3]
    }

    # shield lines onto the plane
    foreach y {47.55 49.65} {
        foreach x {-15.5 -10.0} {
            stack $x $y m3 m4
        }
    }
    foreach x {-13.65 -11.55} {
        foreach y {25.0 30.0 35.0 40.0 45.0} {
            stack $x $y m3 m4
        }
    }
    foreach y {20.79 22.89} {
        foreach x {-10.0 -7.0 -4.0 -1.5} {
            stack $x $y m3 m4
        }
    }

    # into the comparator's trunk and down onto top_reset's strap
    stack -8.9 48.6 m3 m4
    stack -0.36 21.84 m1 m4
    side m3 -0.53 21.48 -0.19 22.2
}
set mirror 1

# both planes down onto the tgate rail, and the comparator's VSS strap onto the TOPN plane
foreach x {-8.0 8.0} {
    riser $x 9.13 20.7
    stack $x 9.13 m1 m3
}
stack 10.0 47.8 m1 m3

# ports, and the top plates for probing
foreach {name x} {CMPCLK -15.2 HOLD -3.3 TRK -2.2 VCM 0 VREFN 1.1 VREFP 2.2} {
    pin $name m3 [expr {$x - 0.17}] [expr {$edge_low - 0.17}] [expr {$x + 0.17}] [expr {$edge_low + 0.23}]
}
for {set bit 0} {$bit <= 9} {incr bit} {
    set x [code_pin_x $bit]
    pin C$bit m3 [expr {$x - 0.17}] [expr {$edge_low - 0.17}] [expr {$x + 0.17}] [expr {$edge_low + 0.23}]
}
pin VDDA m3 -10.17 85.57 -9.83 85.97
pin CMP m3 1.855 85.57 2.195 85.97
pin VINP m2 $edge_left 5.52 [expr {$edge_left + 0.4}] 5.82
pin VINN m2 [expr {-$edge_left - 0.4}] 5.52 [expr {-$edge_left}] 5.82
pin VDDD m4 -100.5 -10.0 -99.5 -8.0
pin VSS m4 -100.5 -13.0 -99.5 -11.0
pin TOPP m4 -15.3 48.3 -14.7 48.9
pin TOPN m4 14.7 48.3 15.3 48.9

write_cell ashkip_core
