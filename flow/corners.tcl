# ==============================================================================
# corners.tcl : each corner's worst slack by path group
# ==============================================================================

set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
    # setup and recovery under max, hold and removal under min
    foreach {check path_delay} {setup max hold min} {
        set channel [open $corner_report a]
        puts $channel "corner $corner $check"
        close $channel
        report_checks -scenes $corner -path_delay $path_delay -format slack_only \
            -digits 4 >> $corner_report
    }
}
