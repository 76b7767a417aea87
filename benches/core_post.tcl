# ==========================================================================
# core_post.tcl : tap gains and rejection of the core bench
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require fas_taps

set amplitude 0.2
set passband 200.78125e6
set start 1e-9
set period $fas_measure::period

# ---- held outputs, each read when the next stage takes it ---------------------------
set held [fas_taps::read_held [file join $env(SIGNOFF_DIR) run.log]]
dict for {key entry} $held {
    lassign [split $key ,] unit run
    set transfer [expr {$unit < 4 ? 17.5e-9 : 37.5e-9}]
    set read [expr {$start + $transfer - $unit * $period + 12.5e-9}]
    if {abs([lindex $entry 0] - $read) > 1e-12} {
        error "core: unit $unit run $run was read at [lindex $entry 0] s, not $read s"
    }
}

# ---- gains ----------------------------------------------------------------------------
set gains [dict create]
for {set unit 0} {$unit < 8} {incr unit} {
    set value [lmap run {0 1 2 3 4} {lindex [dict get $held $unit,$run] 1}]
    # runs: no input, passband tone at 0 and 90 degrees, folding tone at 0 and 90
    lassign $value zero low0 low90 high0 high90
    set low [fas_taps::held_gain $zero $low0 $low90 $amplitude]
    set high [fas_taps::held_gain $zero $high0 $high90 $amplitude]
    dict set gains $unit [list $low $high]
    puts "unit${unit}_gain = [format %.5f [expr {hypot([lindex $low 0], [lindex $low 1])}]]"
    puts "unit${unit}_instant_ps = [format %.3f [expr {[fas_taps::sample_instant $low $passband $unit] * 1e12}]]"
}

# ---- rejection at 250.78125 MHz --------------------------------------------------------------
set rejection [fas_taps::set_rejections $gains]
puts "rej250_a_db = [format %.3f [dict get $rejection A]]"
puts "rej250_b_db = [format %.3f [dict get $rejection B]]"
puts "rej250_db = [format %.3f [dict get $rejection worst]]"
