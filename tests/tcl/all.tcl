# ==========================================================================
# all.tcl : runs every measurement-library test file
# ==========================================================================

package require tcltest 2.5
namespace import ::tcltest::*

# temporary files outside the work tree
set scratch [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
configure -testdir [file dirname [file normalize [info script]]] -singleproc 0 \
    -tmpdir [file join $scratch fas_measure_tests] {*}$argv

# totals of every file, taken before tcltest clears them
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

set troubled [runAllTests]
set passed [dict get $totals Passed]
set failed [dict get $totals Failed]
set skipped [dict get $totals Skipped]
puts "$passed passed, $failed failed"
if {$skipped > 0} {puts "$skipped skipped, which fails the run"}
if {$troubled && $failed == 0} {puts "a test file stopped with an error, which fails the run"}
if {$troubled || $failed > 0 || $skipped > 0 || $passed == 0} {
    exit 1
}
exit 0
