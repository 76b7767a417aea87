# ==========================================================================
# alias_post.tcl : rejection of the folding tones
# ==========================================================================
# Run by signoff after benches/alias.sp, from the project root, with
# SIGNOFF_DIR and SIGNOFF_VDDD set. Any refusal or missing input exits non-zero.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require fas_measure

set vddd [expr {$env(SIGNOFF_VDDD)}]
set names {vout clk vld xa xb bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7}
set data [fas_measure::read_wrdata [file join $env(SIGNOFF_DIR) alias.txt] $names]

# ---- one record a tone: outputs 16-79, 80-143, 144-207 ------------------------
foreach tone {200 250 300} skip {16 80 144} {
    set record [fas_measure::sample_record $data $vddd 64 $skip]
    fas_measure::check_record $data $vddd $record
    set bins [fas_measure::dft [dict get $record samples]]
    set gain($tone) [dict get [fas_measure::complex_gain $bins 1 0.2 0.0] magnitude]
    puts "gain${tone}_db = [format %.3f [expr {20 * log10($gain($tone))}]]"
}

# ---- rejection against the passband gain ------------------------------------------
puts "rej250_db = [format %.3f [expr {20 * log10($gain(200) / $gain(250))}]]"
puts "rej300_db = [format %.3f [expr {20 * log10($gain(200) / $gain(300))}]]"
