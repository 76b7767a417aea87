# ==========================================================================
# conv_post.tcl : SNDR, SFDR and gain of the conv record
# ==========================================================================
# Run by signoff after benches/conv.sp, from the project root, with
# SIGNOFF_DIR and SIGNOFF_VDDD set. Any refusal or missing input exits non-zero.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require fas_measure

# ---- record ------------------------------------------------------------------
set vddd [expr {$env(SIGNOFF_VDDD)}]
set names {vout clk vld xa xb bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7}
set data [fas_measure::read_wrdata [file join $env(SIGNOFF_DIR) conv.txt] $names]

# The first sixteen outputs after reset are skipped: the bias and the CMFB settle there.
set record [fas_measure::sample_record $data $vddd 64 16]
fas_measure::check_record $data $vddd $record

# ---- spectrum ------------------------------------------------------------------
# 0.2 V differential amplitude at the source; the tone lands in bin 1
set bins [fas_measure::dft [dict get $record samples]]
set gain [fas_measure::complex_gain $bins 1 0.2 0.0]
puts "sndr_db = [format %.3f [fas_measure::sndr_db $bins 1]]"
puts "sfdr_db = [format %.3f [fas_measure::sfdr_db $bins 1]]"
puts "gain_db = [format %.4f [dict get $gain gain_db]]"
puts "first_sample_ns = [format %.3f [expr {[lindex [dict get $record times] 0] * 1e9}]]"
