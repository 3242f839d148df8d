# ----------------------------------------------------------------------------
# corners.tcl    Worst slack of each corner after the final report
# ----------------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set path [lindex [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack] 0]
        if { $path == "" } {
            error "corners.tcl: no $check path at corner $corner"
        }
        puts $report [format "%-6s %-5s %.4f" $corner $check [sta::format_time [$path slack] 4]]
    }
}
close $report
