# ==========================================================================
# run_seq.tcl : run the sequencer benches and print their figures
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set benches {
    fas_seq_tb       seq.failures
    fas_seq_reset_tb seq.unknowns
}
set time_limit 600

proc fail {message} {
    puts stderr "run_seq: $message"
    exit 1
}

# tools
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}

# Icarus 13 or later
if {[catch {exec iverilog -V 2>@1} banner] && ![string match "Icarus*" $banner]} {
    fail "iverilog -V failed\n$banner"
}
if {![regexp {Icarus Verilog version ([0-9]+)} $banner -> major] || $major < 13} {
    fail "Icarus Verilog 13 or later needed: [lindex [split $banner \n] 0]"
}

file mkdir build/tb
foreach {bench figure} $benches {
    set image build/tb/$bench.vvp
    set log   build/tb/$bench.log
    file delete -force $image $log

    # compile
    if {[catch {exec iverilog -g2012 -s $bench -o $image tb/$bench.sv rtl/fas_seq.sv 2>@1} message]} {
        fail "$bench does not compile\n$message"
    }
    if {![file exists $image]} {
        fail "$bench: $image was not written"
    }

    # simulate
    if {[catch {exec timeout $time_limit vvp -n $image > $log 2>@1} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        fail "$bench stopped (exit $code), see $log\n$message"
    }

    # figure: exactly one line
    set handle [open $log]
    set text [read $handle]
    close $handle
    set found [regexp -all -line -inline "^[string map {. \\.} $figure] = (\[0-9\]+)$" $text]
    if {[llength $found] != 2} {
        fail "$bench printed [expr {[llength $found] / 2}] '$figure' lines, see $log"
    }
    # signoff names a command bench's figures BENCH.NAME, so the bench seq
    # reads 'failures = N' as seq.failures
    puts "[lindex [split $figure .] end] = [lindex $found 1]"
}
