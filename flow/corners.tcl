# ---------------------------------------------------------------- flow/corners.tcl
# Worst setup and hold slack at each corner

# The stock final report gives setup at the slow corner and hold at the fast
# one only. This step runs after it, on the same extracted parasitics and SDC.
set paths $::env(REPORTS_DIR)/6_corners_paths.rpt
set handle [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $handle [format "%-6s %-6s %10s" corner check slack_ns]
file delete $paths

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        # worst_slack_scene returns seconds
        set slack [sta::worst_slack_scene [sta::find_scene $corner] $delay]
        puts $handle [format "%-6s %-6s %10.4f" $corner $check [expr {$slack * 1e9}]]
        report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
            -fields {slew cap input net fanout} -digits 4 >> $paths
    }
}
close $handle
