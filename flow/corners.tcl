# ----------------------------------------------------------------------------
# corners.tcl    Worst slack of each corner after the final report
# ----------------------------------------------------------------------------

# checks
# setup and hold cover every path, as the flow's worst-slack metrics do.
set registers [all_registers -clock_pins]
set checks [list \
    setup     max setup    {} \
    hold      min hold     {} \
    reg_setup max setup    [list -from $registers -to [all_registers -data_pins]] \
    reg_hold  min hold     [list -from $registers -to [all_registers -data_pins]] \
    recovery  max recovery [list -to [all_registers -async_pins]] \
    removal   min removal  [list -to [all_registers -async_pins]]]

# one line a corner and check, slack in ns with its start and end pin
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check delay role through} $checks {
        set path [lindex [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack {*}$through] 0]
        if { $path == "" } {
            error "corners.tcl: no $check path at corner $corner"
        }
        if { $check != "setup" && $check != "hold" && [$path check_role] != $role } {
            error "corners.tcl: $check path at corner $corner ends in a [$path check_role] check"
        }
        set start [get_full_name [[[$path path] start_path] pin]]
        set end   [get_full_name [$path pin]]
        puts $report [format "%-6s %-9s %.4f %s %s" $corner $check \
                          [sta::format_time [$path slack] 4] $start $end]
    }
}
close $report
