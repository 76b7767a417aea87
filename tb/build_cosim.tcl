# ==========================================================================
# build_cosim.tcl : compile the d_cosim sequencer with Icarus
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# tools
if {[auto_execok iverilog] eq ""} {
    puts stderr "build_cosim: iverilog not found"
    exit 1
}

# compile
file mkdir build/rtl
set target build/rtl/fas_seq_cosim.vvp
file delete -force $target
set command [list iverilog -g2012 -s fas_seq_cosim -o $target \
                 rtl/fas_seq_cosim.sv rtl/fas_seq.sv]
if {[catch {exec {*}$command 2>@1} message options]} {
    puts stderr "build_cosim: iverilog failed\n$message"
    exit 1
}
if {$message ne ""} {
    puts stderr $message
}
if {![file exists $target]} {
    puts stderr "build_cosim: $target was not written"
    exit 1
}
puts "build_cosim: $target"
