# report_worst_slack takes no corner in this OpenSTA, so each scene's worst slack is read directly
set slack_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {side check} {max setup min hold} {
        puts $slack_file "$corner $check [sta::format_time [sta::worst_slack_scene $scene $side] 4]"
    }
}
close $slack_file

# worst paths for review
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
close [open $paths w]
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        report_checks -path_delay $side -scenes $corner -format full_clock_expanded \
            -fields {slew cap input net fanout} >> $paths
    }
}
