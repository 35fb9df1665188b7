# drawing procedures and set-up shared by the cell scripts in layout/

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

proc begin_cell {name} {
    global root
    file mkdir $root/build/layout
    drc off
    cellname rename (UNNAMED) $name
}

proc write_cell {name} {
    global root
    select top cell
    gds write $root/build/layout/$name.gds
    puts "wrote $root/build/layout/$name.gds"
    quit -noprompt
}
