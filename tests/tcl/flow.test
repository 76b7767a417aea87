# ==========================================================================
# flow.test : the flow script's reading of the ORFS and KLayout reports
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root scripts flow.tcl]

# A reports folder holding the named cases under the flow's own file names.
proc reports_folder {name files} {
    set folder [makeDirectory $name]
    foreach {case report} $files {
        file copy -force [file join $::cases $case] [file join $folder $report]
    }
    return $folder
}

set complete {
    flow_route_two.rpt          5_route_drc.rpt
    flow_antenna_one.log        drt_antennas.log
    flow_drc_two.lyrdb          6_drc.lyrdb
    flow_corners_fast_worse.rpt 6_corners.rpt
}

# ---- routing ---------------------------------------------------------------

test flow-route-1.1 {two violations} -body {
    flow::route_violations [file join $cases flow_route_two.rpt]
} -result 2

test flow-route-1.2 {an empty report is a clean route} -body {
    flow::route_violations [file join $cases flow_route_empty.rpt]
} -result 0

test flow-route-2.1 {a report with no violation entry} -body {
    flow::route_violations [file join $cases flow_route_garbled.rpt]
} -returnCodes error -match glob -result {no violation entry in the non-empty report *}

test flow-route-2.2 {a missing report} -body {
    flow::route_violations [file join $cases flow_route_none.rpt]
} -returnCodes error -match glob -result {no report *flow_route_none.rpt}

# ---- antennas --------------------------------------------------------------

test flow-antenna-1.1 {one of two nets violated, on two layers} -body {
    flow::antenna_violations [file join $cases flow_antenna_one.log]
} -result 1

test flow-antenna-1.2 {an empty report} -body {
    flow::antenna_violations [file join $cases flow_route_empty.rpt]
} -result 0

test flow-antenna-2.1 {a report with no net entry} -body {
    flow::antenna_violations [file join $cases flow_antenna_garbled.log]
} -returnCodes error -match glob -result {no net entry in the non-empty report *}

# ---- KLayout DRC -----------------------------------------------------------

test flow-drc-1.1 {two markers} -body {
    flow::drc_violations [file join $cases flow_drc_two.lyrdb]
} -result 2

test flow-drc-1.2 {no marker} -body {
    flow::drc_violations [file join $cases flow_drc_clean.lyrdb]
} -result 0

test flow-drc-2.1 {a database cut short} -body {
    flow::drc_violations [file join $cases flow_drc_truncated.lyrdb]
} -returnCodes error -match glob -result {* is not a complete KLayout report database}

test flow-drc-2.2 {a database that is not KLayout's} -body {
    flow::drc_violations [file join $cases flow_route_two.rpt]
} -returnCodes error -match glob -result {* is not a complete KLayout report database}

# ---- slacks of each corner -------------------------------------------------

test flow-corners-1.1 {setup worst at slow in clk, hold worst at fast in the reset group} -body {
    set slacks [flow::corner_slacks [file join $cases flow_corners_slow_worse.rpt]]
    list [dict get $slacks slow setup] [dict get $slacks slow hold] \
        [dict get $slacks fast setup] [dict get $slacks fast hold] \
        [flow::worst $slacks setup] [flow::worst $slacks hold]
} -match within -result {-0.2140 0.2808 1.9165 0.0410 -0.2140 0.0410 1e-9}

test flow-corners-1.2 {fast listed first; setup worst at fast, hold worst at slow} -body {
    set slacks [flow::corner_slacks [file join $cases flow_corners_fast_worse.rpt]]
    list [dict get $slacks slow setup] [dict get $slacks slow hold] \
        [dict get $slacks fast setup] [dict get $slacks fast hold] \
        [flow::worst $slacks setup] [flow::worst $slacks hold]
} -match within -result {1.3117 -0.0620 -0.3075 0.2808 -0.3075 -0.0620 1e-9}

test flow-corners-2.1 {a corner without its hold section} -body {
    flow::corner_slacks [file join $cases flow_corners_missing.rpt]
} -returnCodes error -match glob -result {no hold slack of corner fast in *}

test flow-corners-2.2 {a section with no paths} -body {
    flow::corner_slacks [file join $cases flow_corners_no_paths.rpt]
} -returnCodes error -match glob -result {unparsed line 'No paths found.' in *}

test flow-corners-2.3 {a report of another kind} -body {
    flow::corner_slacks [file join $cases flow_route_two.rpt]
} -returnCodes error -match glob -result {unparsed line 'violation type: Short' in *}

test flow-corners-2.4 {a missing report} -body {
    flow::corner_slacks [file join $cases flow_corners_none.rpt]
} -returnCodes error -match glob -result {no report *}

# ---- the figures of a run --------------------------------------------------

test flow-figures-1.1 {violations summed, worst slacks over both corners} -body {
    set figures [flow::figures [reports_folder flow_complete $complete]]
    list [dict get $figures violations] [dict get $figures route] \
        [dict get $figures antenna] [dict get $figures drc] \
        [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -match within -result {5 2 1 2 -0.3075 -0.0620 1e-9}

test flow-figures-2.1 {a run without its corner report} -body {
    flow::figures [reports_folder flow_no_drc [lrange $complete 0 5]]
} -returnCodes error -match glob -result {no report *6_corners.rpt}

test flow-figures-2.2 {a run without its DRC database} -body {
    flow::figures [reports_folder flow_no_corners [concat [lrange $complete 0 3] \
        [lrange $complete 6 7]]]
} -returnCodes error -match glob -result {no report *6_drc.lyrdb}

cleanupTests
