# Each corner is timed in an openroad session of its own, on wires extracted at that corner,
# because one session with both corners mixes them in the latency of the generated cmp_clk.
if {![info exists ::env(ASHKIP_CORNER)]} {
    foreach name [glob -nocomplain $::env(REPORTS_DIR)/6_corner_*.rpt $::env(REPORTS_DIR)/6_unconstrained_*.rpt] {
        file delete $name
    }
    foreach corner $::env(CORNERS) {
        exec env ASHKIP_CORNER=$corner [info nameofexecutable] -no_init -exit [info script] >@ stdout 2>@ stderr
    }
} else {
    set corner $::env(ASHKIP_CORNER)
    set key [string toupper $corner]
    set results $::env(RESULTS_DIR)
    set reports $::env(REPORTS_DIR)

    # routed block and this corner's cells
    foreach library $::env(${key}_LIB_FILES) {
        read_liberty $library
    }
    read_db $results/6_final.odb

    # wires at this corner
    define_process_corner -ext_model_index 0 $corner
    extract_parasitics -ext_model_file $::env(${key}_RCX_RULES)
    write_spef $results/6_final_$corner.spef
    read_spef $results/6_final_$corner.spef

    set ::clock_tree_built 1
    source $::env(ASHKIP_SDC)

    # a cell pin is named with the net that its cell drives, a port by itself
    proc describe {pin} {
        set name [get_full_name $pin]
        if {[llength [get_ports -quiet $name]]} {
            return $name
        }
        foreach output [get_pins -quiet -of_objects [get_cells -of_objects $pin] -filter "direction == output"] {
            set nets [get_nets -quiet -of_objects $output]
            if {[llength $nets]} {
                return "${name}([get_full_name [lindex $nets 0]])"
            }
        }
        return $name
    }

    # worst slack of each check and its path
    set slack_file [open $reports/6_corner_slack.rpt a]
    foreach {side check} {max setup min hold} {
        set ends [find_timing_paths -path_delay $side -sort_by_slack -group_path_count 1]
        if {![llength $ends]} {
            puts $slack_file "$corner $check INF from none to none"
            continue
        }
        set worst [lindex $ends 0]
        set slack [sta::format_time [$worst slack] 4]
        set from [describe [get_property $worst startpoint]]
        set to [describe [get_property $worst endpoint]]
        puts $slack_file "$corner $check $slack from $from to $to"
    }
    close $slack_file

    # worst paths for review, the comparator's own among them
    set paths $reports/6_corner_paths.rpt
    set header [open $paths a]
    puts $header "corner $corner, wires from [file tail $::env(${key}_RCX_RULES)]\n"
    close $header
    foreach side {max min} {
        report_checks -path_delay $side -format full_clock_expanded -fields {slew cap input net fanout} >> $paths
        report_checks -path_delay $side -from [get_ports cmp] -format full_clock_expanded >> $paths
        report_checks -path_delay $side -to [get_ports {code[*]}] -format full_clock_expanded >> $paths
    }

    # endpoints that no check reaches, with a closing line so that a cut report reads as one
    set unconstrained $reports/6_unconstrained_$corner.rpt
    check_setup -verbose -unconstrained_endpoints > $unconstrained
    set closing [open $unconstrained a]
    puts $closing "checked at $corner"
    close $closing
}
