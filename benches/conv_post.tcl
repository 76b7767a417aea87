# ==========================================================================
# conv_post.tcl : start-up, SNDR, SFDR and gain of the conv record
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require fas_measure

# ---- outputs after the reset release ------------------------------------------
set vddd [expr {$env(SIGNOFF_VDDD)}]
set names {vheld conn hold rstn clk vld xa xb bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 vcmi vcmo}
set data [fas_measure::read_wrdata [file join $env(SIGNOFF_DIR) conv.txt] $names]
set release [fas_measure::release_time $data $vddd]
set outputs [fas_measure::sample_record $data $vddd all \
    [fas_measure::pulses_before $data $vddd $release]]
fas_measure::check_record $data $vddd $outputs

# ---- start-up ------------------------------------------------------------------
set startup [fas_measure::startup_time [dict get $outputs times] [dict get $outputs samples] \
    $release]
set first [dict get $startup first]
puts "startup_ns = [format %.3f [expr {[dict get $startup startup] * 1e9}]]"
if {[dict get $startup bound]} {
    set miss [dict get $startup miss]
    puts "note: startup_ns is a lower bound: output $miss at\
        [format %.3f [expr {[lindex [dict get $outputs times] $miss] * 1e9}]] ns is still\
        [format %.3f [expr {[dict get $startup deviation] * 1e3}]] mV from the one 64 outputs\
        later, and no later output has a partner"
}

# ---- record of 64 from the first settled output ------------------------------------
# startup_time leaves at least 64 outputs from the first settled one
set record [dict map {name values} $outputs {lrange $values $first $first+63}]

# ---- spectrum ------------------------------------------------------------------
# 0.2 V differential amplitude at the source; the tone lands in bin 1
set bins [fas_measure::dft [dict get $record samples]]
set gain [fas_measure::complex_gain $bins 1 0.2 0.0]
set start [lindex [dict get $record times] 0]
set end [lindex [dict get $record times] end]
puts "sndr_db = [format %.3f [fas_measure::sndr_db $bins 1]]"
puts "sfdr_db = [format %.3f [fas_measure::sfdr_db $bins 1]]"
puts "gain_db = [format %.4f [dict get $gain gain_db]]"
puts "first_sample_ns = [format %.3f [expr {$start * 1e9}]]"

# ---- common-mode references over the record ------------------------------------------
foreach name {vcmi vcmo} {
    set mean [fas_measure::mean_over [dict get $data time] [dict get $data $name] $start $end]
    puts "${name}_mv = [format %.2f [expr {$mean * 1e3}]]"
}

# ---- cost of the run ------------------------------------------------------------------
puts [fas_measure::cost_lines [file join $env(SIGNOFF_DIR) run.log] \
    [lindex [dict get $data time] end]]
