# ==========================================================================
# helpers.tcl : shared set-up of the measurement library's tests
# ==========================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root tcl]
package require fas_measure
namespace import -force ::fas_measure::*
source [file join $cases make_cases.tcl]
# temporary files outside the work tree
set scratch [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
configure -tmpdir [file join $scratch fas_measure_tests]
set record_vectors {vout vheld conn hold rstn clk vld xa xb bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7}

# Match numbers against expected values, the last element of expected being the tolerance.
proc within {expected actual} {
    set tolerance [lindex $expected end]
    set values [lrange $expected 0 end-1]
    if {[catch {llength $actual} count] || $count != [llength $values]} {return 0}
    foreach value $values got $actual {
        if {![string is double -strict $got] || !(abs($got - $value) <= $tolerance)} {
            return 0
        }
    }
    return 1
}
customMatch within within

# Count samples of a tone: amplitude at bin, phase in degrees (cosine phase).
proc tone {count bin amplitude {phase_deg 0}} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        lappend samples [expr {$amplitude
            * cos(2 * $pi * $bin * $index / $count + $phase_deg * $pi / 180)}]
    }
    return $samples
}

# Element-wise sum of equal-length lists.
proc add {first args} {
    foreach list $args {
        set first [lmap a $first b $list {expr {$a + $b}}]
    }
    return $first
}
