# ==========================================================================
# reset_post.tcl : start-up after RST_N asserted mid-run
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require fas_measure

# ---- the record from RST_N's second assertion on ---------------------------------
set vddd [expr {$env(SIGNOFF_VDDD)}]
set names {vheld conn hold rstn clk vld xa xb bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7}
set data [fas_measure::read_wrdata [file join $env(SIGNOFF_DIR) reset.txt] $names]
set falls [fas_measure::crossings [dict get $data time] [dict get $data rstn] \
    [expr {$vddd / 2.0}] fall]
if {[llength $falls] != 1} {
    error "reset: RST_N falls [llength $falls] times after power-up, once expected"
}
set data [fas_measure::after_time $data [lindex $falls 0]]

# ---- outputs after the second release ------------------------------------------------
set release [fas_measure::release_time $data $vddd]
set outputs [fas_measure::sample_record $data $vddd all \
    [fas_measure::pulses_before $data $vddd $release]]
fas_measure::check_record $data $vddd $outputs
set startup [fas_measure::startup_time [dict get $outputs times] [dict get $outputs samples] \
    $release]
puts "asserted_ns = [format %.3f [expr {[lindex $falls 0] * 1e9}]]"
puts "restart_ns = [format %.3f [expr {[dict get $startup startup] * 1e9}]]"
if {[dict get $startup bound]} {
    puts "note: restart_ns is a lower bound, no later output has a partner 64 outputs on"
}
puts [fas_measure::cost_lines [file join $env(SIGNOFF_DIR) run.log] \
    [lindex [dict get $data time] end]]
