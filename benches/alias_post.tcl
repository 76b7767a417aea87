# ==========================================================================
# alias_post.tcl : rejection of the folding tones
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require fas_measure

set vddd [expr {$env(SIGNOFF_VDDD)}]
set names {vheld conn hold rstn clk vld xa xb bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7}
set data [fas_measure::read_wrdata [file join $env(SIGNOFF_DIR) alias.txt] $names]

# ---- outputs after the reset release ------------------------------------------
set release [fas_measure::release_time $data $vddd]
set skip [fas_measure::pulses_before $data $vddd $release]
set outputs [fas_measure::sample_record $data $vddd all $skip]

# ---- one record a tone -----------------------------------------------------------
# The first record starts at the output nearest the release + 200 ns (the
# start-up row's limit), 220 ns, which a passing start-up row leaves settled.
# The deck changes the tone 2.5 ns before the first tap of each later record.
set first [fas_measure::settled_start [dict get $outputs times] $release 200e-9]
foreach tone {200 250 300} offset {0 64 128} {
    set record [fas_measure::sample_record $data $vddd 64 [expr {$skip + $first + $offset}]]
    fas_measure::check_record $data $vddd $record
    set bins [fas_measure::dft [dict get $record samples]]
    set gain($tone) [dict get [fas_measure::complex_gain $bins 1 0.2 0.0] magnitude]
    puts "gain${tone}_db = [format %.3f [expr {20 * log10($gain($tone))}]]"
}

# ---- rejection against the passband gain ------------------------------------------
puts "rej250_db = [format %.3f [expr {20 * log10($gain(200) / $gain(250))}]]"
puts "rej300_db = [format %.3f [expr {20 * log10($gain(200) / $gain(300))}]]"

# ---- cost of the run ------------------------------------------------------------------
puts [fas_measure::cost_lines [file join $env(SIGNOFF_DIR) run.log] \
    [lindex [dict get $data time] end]]
