# ---------------------------------------------------------------------------
# corners.tcl  worst slack at each library corner
# ---------------------------------------------------------------------------
# Runs at the end of the flow's final report, on its routed design and
# extracted parasitics. Each line: corner, check, slack in ns, endpoint.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set ends [find_timing_paths -corner $corner -path_delay $delay \
                      -group_path_count 1 -endpoint_path_count 1]
        if {[llength $ends] == 0} {
            error "corners.tcl: no $check path at corner $corner"
        }
        foreach end $ends {
            puts $report [format "%s %s %.4f %s" $corner $check \
                              [get_property $end slack] \
                              [get_full_name [get_property $end endpoint]]]
        }
    }
}
close $report
