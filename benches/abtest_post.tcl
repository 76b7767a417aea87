# ==========================================================================
# abtest_post.tcl : A/B spur predicted from the test modes against normal
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require fas_measure

set vddd [expr {$env(SIGNOFF_VDDD)}]
set names {vheld conn hold rstn clk vld xa xb bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 tm0 tm1}
set data [fas_measure::read_wrdata [file join $env(SIGNOFF_DIR) abtest.txt] $names]

# ---- records: 64 normal outputs, then 32 of each set alone -------------------
# The normal record starts at the output nearest the release + 200 ns (the
# start-up row's limit), which a passing start-up row leaves settled, and
# ends before the first mode change. A test-mode record starts at the first vld
# pulse one set life (40 ns) plus the TM synchroniser (20 ns) after the pin
# changed: every output from there on was tracked and transferred in the new mode.
proc take {data vddd count skip set {before ""}} {
    set record [fas_measure::sample_record $data $vddd $count $skip]
    fas_measure::check_record $data $vddd $record
    if {$set ne "" && [lsort -unique [dict get $record sets]] ne $set} {
        error "record refused: the set $set record holds outputs of [lsort -unique [dict get $record sets]]"
    }
    if {$before ne "" && [lindex [dict get $record times] end] >= $before} {
        error "record refused: the record runs past the next mode change"
    }
    return $record
}
set level [expr {$vddd / 2.0}]
set time [dict get $data time]
set to_a [lindex [fas_measure::crossings $time [dict get $data tm0] $level rise] 0]
set to_b [lindex [fas_measure::crossings $time [dict get $data tm1] $level rise] 0]
if {$to_a eq "" || $to_b eq "" || $to_b <= $to_a} {
    error "abtest: TM does not change to 01 and then to 10"
}
set settle 60e-9
set release [fas_measure::release_time $data $vddd]
set skip [fas_measure::pulses_before $data $vddd $release]
set outputs [fas_measure::sample_record $data $vddd all $skip]
set first [fas_measure::settled_start [dict get $outputs times] $release 200e-9]
set normal [take $data $vddd 64 [expr {$skip + $first}] "" $to_a]
set alone_a [take $data $vddd 32 [fas_measure::pulses_before $data $vddd [expr {$to_a + $settle}]] A $to_b]
set alone_b [take $data $vddd 32 [fas_measure::pulses_before $data $vddd [expr {$to_b + $settle}]] B]

# ---- measured spur at fo/2 - f (bin 31) ------------------------------------------
set measured [fas_measure::spur_dbc [fas_measure::dft [dict get $normal samples]] 1 31]

# ---- predicted spur --------------------------------------------------------------------
# The tester counts the CLK cycles from the first output of A's record to the
# first of B's; GB is turned back by the low IF's advance over that time.
foreach name {a b} {
    set gain [fas_measure::complex_gain [fas_measure::dft [dict get [set alone_$name] samples]] 1 0.2 0.0]
    set complex($name) [list [dict get $gain re] [dict get $gain im]]
}
set cycles [expr {round(([lindex [dict get $alone_b times] 0] - [lindex [dict get $alone_a times] 0]) / 5e-9)}]
set predicted [fas_measure::ab_spur_prediction $complex(a) $complex(b) [expr {$cycles * 5e-9}]]

puts "measured_dbc = [format %.3f $measured]"
puts "predicted_dbc = [format %.3f $predicted]"
puts "offset_cycles = $cycles"
puts "pred_err_db = [format %.3f [fas_measure::prediction_error $predicted $measured]]"

# ---- cost of the run ------------------------------------------------------------------
puts [fas_measure::cost_lines [file join $env(SIGNOFF_DIR) run.log] \
    [lindex [dict get $data time] end]]
