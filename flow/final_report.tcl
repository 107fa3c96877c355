# ==============================================================================
# final_report.tcl    Worst slack by corner after the final extraction
# ==============================================================================

# The flow's own reports give one worst slack over both corners, so each
# corner's path groups are written apart for benches/flow.py.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set handle [open $report w]
close $handle

foreach corner $::env(CORNERS) {
    foreach {side check} {max setup min hold} {
        set handle [open $report a]
        puts $handle "corner $corner $check"
        close $handle
        report_checks -scenes $corner -path_delay $side -format slack_only -digits 4 >> $report
    }
}
