# ==========================================================================
# flow.tcl : the sequencer through ORFS, and the flow's figures
# ==========================================================================

namespace eval flow {
    variable corners {slow fast}
    variable time_limit 3600
}

# Text of a report, or an error naming the missing file.
proc flow::read_report {file} {
    if {![file isfile $file]} {error "no report $file"}
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Violations in the detailed router's report: one 'violation type:' line each.
# The router writes an empty report when it leaves none.
proc flow::route_violations {file} {
    set text [read_report $file]
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "no violation entry in the non-empty report $file"
    }
    return $count
}

# Nets that break the antenna rule in check_antennas' report: each 'Net:'
# entry with a VIOLATED line under it. The report is empty when there are none.
proc flow::antenna_violations {file} {
    set text [read_report $file]
    set nets 0
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^\s*Net:\s*\S+} $line]} {
            incr nets
            set counted 0
        } elseif {[string match *VIOLATED* $line] && $nets > 0 && !$counted} {
            incr count
            set counted 1
        }
    }
    if {$nets == 0 && [string trim $text] ne ""} {
        error "no net entry in the non-empty report $file"
    }
    return $count
}

# Items in KLayout's DRC database, which must be complete and list the
# deck's rules.
proc flow::drc_violations {file} {
    set text [read_report $file]
    if {![regexp {<report-database>.*</report-database>\s*$} $text]} {
        error "$file is not a complete KLayout report database"
    }
    if {![regexp {<categories>.*<category>.*</categories>} $text]} {
        error "$file lists no rules"
    }
    if {![regexp {<items\s*/>|<items>.*</items>} $text]} {
        error "$file has no items section"
    }
    return [regexp -all {<item>} $text]
}

# Worst setup and hold slack of each corner in corners.tcl's report, the
# least over its path groups: dict corner -> {setup hold}, ns. Every corner
# must appear once with each check, and each check with a path group.
proc flow::corner_slacks {file} {
    variable corners
    set slacks [dict create]
    set section ""
    foreach line [split [read_report $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} continue
        if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
            if {$corner ni $corners} {error "corner $corner in $file is not one of $corners"}
            if {[dict exists $slacks $corner $check]} {
                error "$check of corner $corner reported twice in $file"
            }
            set section [list $corner $check]
            dict set slacks $corner $check {}
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> group value]} {
            error "unparsed line '$line' in $file"
        }
        if {$section eq ""} {error "slack before any corner in $file"}
        if {![string is double -strict $value] || abs($value) >= 1e6} {
            error "slack '$value' of group $group, [join $section], is not a finite number"
        }
        set values [dict get $slacks {*}$section]
        dict set slacks {*}$section [lappend values $value]
    }
    foreach name $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $name $check]} {
                error "no $check slack of corner $name in $file"
            }
            set values [dict get $slacks $name $check]
            if {[llength $values] == 0} {error "no path group under $check of corner $name in $file"}
            dict set slacks $name $check [tcl::mathfunc::min {*}$values]
        }
    }
    return $slacks
}

# Worst of one check over every corner.
proc flow::worst {slacks check} {
    set values {}
    dict for {corner figures} $slacks {lappend values [dict get $figures $check]}
    return [tcl::mathfunc::min {*}$values]
}

# Figures of a finished run: dict violations, setup_slack_ns, hold_slack_ns
# and the parts they come from.
proc flow::figures {reports} {
    set route [route_violations [file join $reports 5_route_drc.rpt]]
    set antenna [antenna_violations [file join $reports drt_antennas.log]]
    set drc [drc_violations [file join $reports 6_drc.lyrdb]]
    set slacks [corner_slacks [file join $reports 6_corners.rpt]]
    dict create violations [expr {$route + $antenna + $drc}] \
        setup_slack_ns [worst $slacks setup] hold_slack_ns [worst $slacks hold] \
        route $route antenna $antenna drc $drc slacks $slacks
}

# ---- the run -----------------------------------------------------------------------
# Run a command under the time limit with its output in log, or raise an error.
proc flow::run {what log args} {
    variable time_limit
    if {[catch {exec timeout $time_limit {*}$args >& $log} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} {error "$what ran past $time_limit s ($log)"}
        error "$what stopped, exit $code ($log)"
    }
}

proc flow::main {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root

    foreach tool {make openroad yosys klayout timeout} {
        if {[auto_execok $tool] eq ""} {error "$tool is not on the path"}
    }
    if {![info exists ::env(FLOW_HOME)] || ![file isfile $::env(FLOW_HOME)/Makefile]} {
        error "FLOW_HOME does not hold the ORFS flow"
    }
    set deck $::env(FLOW_HOME)/platforms/ihp-sg13g2/drc/sg13g2_maximal.lydrc
    if {![file isfile $deck]} {error "no DRC deck $deck"}

    # a fresh work folder, so every report is this run's
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set reports [file join $work reports ihp-sg13g2 fas_seq base]
    set results [file join $work results ihp-sg13g2 fas_seq base]

    puts "flow: ORFS in $work"
    run ORFS [file join $work flow.log] make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work finish

    # The kit's global density rules hold for the whole chip after its fill,
    # so they are left out here as they are from signoff's drc of a block.
    puts "flow: KLayout DRC, [file tail $deck] without the density rules"
    run "KLayout DRC" [file join $reports 6_drc.log] klayout -b -r $deck \
        -rd in_gds=[file join $results 6_final.gds] \
        -rd report_file=[file join $reports 6_drc.lyrdb] \
        -rd densityRules=false -rd threads=1

    set figures [figures $reports]
    dict for {corner slacks} [dict get $figures slacks] {
        puts [format "flow: corner %s, setup %.4f ns, hold %.4f ns" $corner \
            [dict get $slacks setup] [dict get $slacks hold]]
    }
    puts "flow: [dict get $figures route] routing, [dict get $figures antenna] antenna\
        and [dict get $figures drc] DRC violations"
    foreach name {violations setup_slack_ns hold_slack_ns} {
        puts "$name = [dict get $figures $name]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
