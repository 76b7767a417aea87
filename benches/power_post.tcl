# ==========================================================================
# power_post.tcl : average supply power of the power record
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require fas_measure

# ---- window: ten frames from 200 ns after the reset release ----------------------
set frames 10
set start 220e-9
set end [expr {$start + $frames * $fas_measure::frame}]

# ---- record ---------------------------------------------------------------------
set vddd [expr {$env(SIGNOFF_VDDD)}]
set names {vdda ivdda vddd ivddd iseq vheld conn hold clk vld xa xb bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7}
set data [fas_measure::read_wrdata [file join $env(SIGNOFF_DIR) power.txt] $names]
set time [dict get $data time]

# The window must hold a working sampler: every output of it taken from fully
# tracked units, each falling once a frame. Its edges cut at most one output.
set outputs [fas_measure::sample_record $data $vddd all \
    [fas_measure::pulses_before $data $vddd $start]]
set inside [llength [fas_measure::between [dict get $outputs times] $start $end]]
if {$inside < 2 * $frames - 1} {
    error "record refused: $inside outputs from [fas_measure::ns $start] to\
        [fas_measure::ns $end], [expr {2 * $frames - 1}] expected"
}
fas_measure::check_record $data $vddd $outputs

# ---- power of each supply and of the sequencer alone ------------------------------
set vdda_w [fas_measure::supply_power $time [dict get $data vdda] [dict get $data ivdda] \
    $start $end supply]
set vddd_w [fas_measure::supply_power $time [dict get $data vddd] [dict get $data ivddd] \
    $start $end supply]
set seq_w [fas_measure::supply_power $time [dict get $data vddd] [dict get $data iseq] \
    $start $end sense]
if {$seq_w > $vddd_w} {
    error "record refused: the sequencer takes [format %.4f [expr {$seq_w * 1e3}]] mW,\
        more than the [format %.4f [expr {$vddd_w * 1e3}]] mW of VDDD"
}

puts "note: power over [fas_measure::ns $start] to [fas_measure::ns $end], $inside\
    outputs checked"
puts "vdda_mw = [format %.4f [expr {$vdda_w * 1e3}]]"
puts "vddd_mw = [format %.4f [expr {$vddd_w * 1e3}]]"
puts "seq_mw = [format %.4f [expr {$seq_w * 1e3}]]"
puts "total_mw = [format %.4f [expr {($vdda_w + $vddd_w) * 1e3}]]"

# ---- cost of the run ------------------------------------------------------------------
puts [fas_measure::cost_lines [file join $env(SIGNOFF_DIR) run.log] [lindex $time end]]
