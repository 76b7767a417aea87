# ==========================================================================
# sim.tcl : whole-circuit conversion at typical, figures printed
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {[auto_execok signoff] eq ""} {
    puts stderr "sim: the signoff command is not on the path"
    exit 1
}
set started [clock milliseconds]
set status [catch {exec signoff sim signoff/sampler.toml conv --corner tt >@ stdout 2>@ stderr} message]
puts "sim: conv at tt took [expr {([clock milliseconds] - $started) / 1000}] s of wall time"
if {$status} {
    puts stderr "sim: $message"
    exit 1
}
