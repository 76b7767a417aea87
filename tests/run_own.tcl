# ==========================================================================
# run_own.tcl : own tests of the unit driver and switch on-resistance
# ==========================================================================

set tests [file dirname [file normalize [info script]]]
set runners [list udrv [file join $tests udrv run_udrv.tcl] ron [file join $tests ron run_ron.tcl]]
set passed 0
set failed 0
set running 0

# Record one failure found here, not by a runner.
proc fail {name reason} {
    puts "FAIL $name $reason"
    incr ::failed
}

# Read a runner's lines; at its end check its summary and exit status.
proc take {runner channel} {
    upvar #0 counts_$runner counts
    if {[gets $channel line] >= 0} {
        if {[regexp {^(PASS|FAIL) \S+} $line -> verdict]} {
            puts $line
            dict incr counts $verdict
            if {$verdict eq "PASS"} {incr ::passed} else {incr ::failed}
        } elseif {[regexp {^(\d+) passed, (\d+) failed$} $line -> pass fail]} {
            dict set counts summary [list $pass $fail]
        } else {
            fail $runner.output "unparsed line: $line"
        }
        return
    }
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] end]
    } else {
        set status 0
    }
    set counted [list [dict get $counts PASS] [dict get $counts FAIL]]
    if {![dict exists $counts summary]} {
        fail $runner.summary "the runner printed no summary, exit status $status"
    } elseif {[dict get $counts summary] ne $counted} {
        fail $runner.summary "summary [dict get $counts summary] against $counted lines"
    } elseif {($status != 0) != ([dict get $counts FAIL] > 0 || [dict get $counts PASS] == 0)} {
        fail $runner.summary "exit status $status against [join $counted /] passed/failed"
    }
    incr ::running -1
}

# ---- both runners side by side ----------------------------------------------------------
if {[auto_execok tclsh] eq ""} {
    fail own.tclsh "no tclsh on the path"
} else {
    foreach {runner script} $runners {
        set counts_$runner [dict create PASS 0 FAIL 0]
        if {[catch {open |[list tclsh $script 2>@1] r} channel]} {
            fail $runner.start $channel
            continue
        }
        fconfigure $channel -blocking 0 -buffering line
        fileevent $channel readable [list take $runner $channel]
        incr running
    }
    while {$running > 0} {vwait running}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
