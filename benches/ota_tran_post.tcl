# ==========================================================================
# ota_tran_post.tcl : settling time of the full-scale transfer
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require fas_measure

# ---- record ------------------------------------------------------------------
set vddd [expr {$env(SIGNOFF_VDDD)}]
set data [fas_measure::read_wrdata [file join $env(SIGNOFF_DIR) ota_tran.txt] {vod xa}]
set times [dict get $data time]
set vod [dict get $data vod]

# ---- XA's gate edge ------------------------------------------------------------
set edges [fas_measure::crossings $times [dict get $data xa] [expr {$vddd / 2}] rise]
if {[llength $edges] != 1} {
    error "ota_tran: [llength $edges] rising XA edges, one expected"
}
set edge [lindex $edges 0]

# ---- settling to 0.2 % of the output 14 ns after the edge ---------------------------
set settle [fas_measure::settling_time $times $vod $edge [expr {$edge + 14e-9}] 0.002]
set output [fas_measure::value_at $times $vod [expr {$edge + 12.5e-9}]]
puts "settle_ns = [format %.4f [expr {$settle * 1e9}]]"
puts "out_12p5ns_mv = [format %.3f [expr {$output * 1e3}]]"
