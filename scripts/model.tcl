# ==========================================================================
# model.tcl : the model's passband gain and A/B spur
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require fas_model

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/model.tcl PARAMETERS ?FOLDER?"
    exit 2
}
lassign $argv parameters folder
if {$folder eq ""} {set folder [file join $root build model bench]}

if {[catch {
    file mkdir $folder
    fas_model::read_parameters $parameters
    set record [file join $folder normal.txt]
    set stop [expr {$fas_model::record_start + 64 * $fas_model::output_period}]
    fas_model::run $parameters $record -stop $stop
    set outputs [fas_model::take [fas_model::read_record $record] 64 $fas_model::record_start]
    if {[dict get $outputs mode] ne "00"} {error "the record is not in normal mode"}
    set figures [fas_model::figures [dict get $outputs samples] $fas_model::full_scale]
} message]} {
    puts stderr "model: $message"
    exit 1
}

puts "gain_db = [format %.4f [dict get $figures gain_db]]"
puts "ab_suppr_db = [format %.3f [dict get $figures ab_suppr_db]]"
puts "spur_dbc = [format %.3f [dict get $figures spur_dbc]]"
puts "sndr_db = [format %.3f [dict get $figures sndr_db]]"
puts "sfdr_db = [format %.3f [dict get $figures sfdr_db]]"
puts "first_sample_ns = [format %.3f [expr {[lindex [dict get $outputs times] 0] * 1e9}]]"
