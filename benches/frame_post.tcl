# ==========================================================================
# frame_post.tcl : cost figures of the frame run
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require fas_measure

puts [fas_measure::cost_lines [file join $env(SIGNOFF_DIR) run.log] 230e-9]
