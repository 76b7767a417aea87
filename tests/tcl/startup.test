# ==========================================================================
# startup.test : reset release, start-up and the first settled output
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set good [read_wrdata [file join $cases record_good.txt] $record_vectors]
set pi [expr {acos(-1)}]

# Outputs n = 0 .. count-1 at 70 ns + 20 ns x n.
proc output_times {count} {
    set times {}
    for {set n 0} {$n < $count} {incr n} {lappend times [expr {70e-9 + 20e-9 * $n}]}
    return $times
}

# Output m: 0.2 V at bin 1 of 64, harmonics {order dBc ...}, a drift of
# size volts decaying with tau from the release at 20 ns.
proc output {m {harmonics {}} {size 0.0} {tau 60e-9}} {
    set angle [expr {2 * acos(-1) * $m / 64.0}]
    set value [expr {0.2 * cos($angle)}]
    foreach {order dbc} $harmonics {
        set value [expr {$value + 0.2 * 10 ** ($dbc / 20.0) * cos($order * $angle)}]
    }
    expr {$value + $size * exp(-(50e-9 + 20e-9 * $m) / $tau)}
}

# Output m with a 20 mV drift, for a record's value.
proc drifting {m} {
    output $m {} 0.02
}

# count outputs of output with the given arguments.
proc outputs {count args} {
    set samples {}
    for {set m 0} {$m < $count} {incr m} {lappend samples [output $m {*}$args]}
    return $samples
}

set times [output_times 100]

# ---- reset release ---------------------------------------------------------------

test release-1.1 {release at RST_N's rising crossing of vddd/2} -body {
    release_time $good 1.2
} -match within -result {20e-9 1e-15}

test release-1.2 {the level follows vddd: 0.54 V on the 0 to 1.2 V ramp of 50 ps} -body {
    release_time $good 1.08
} -match within -result {19.9975e-9 1e-15}

test release-2.1 {no rstn} -body {
    release_time [dict remove $good rstn] 1.2
} -returnCodes error -result {record refused: no vector rstn}

test release-2.2 {RST_N high from the start} -body {
    release_time [dict replace $good rstn [lrepeat [llength [dict get $good time]] 1.2]] 1.2
} -returnCodes error -result {record refused: RST_N rises 0 times, once expected}

test release-2.3 {RST_N asserted again} -body {
    set rstn [lmap time [dict get $good time] {expr {$time > 20e-9 && $time < 100e-9 ? 1.2 : 0.0}}]
    release_time [dict replace $good rstn $rstn] 1.2
} -returnCodes error -result {record refused: RST_N falls again after its release at 20.000 ns}

test release-2.4 {RST_N released twice} -body {
    set rstn [lmap time [dict get $good time] {
        expr {($time > 20e-9 && $time < 100e-9) || $time > 120e-9 ? 1.2 : 0.0}
    }]
    release_time [dict replace $good rstn $rstn] 1.2
} -returnCodes error -result {record refused: RST_N rises 2 times, once expected}

test release-2.5 {garbled vddd} -body {
    release_time $good high
} -returnCodes error -match glob -result {release_time: not a list of finite numbers*}

# ---- a record cut after a time ------------------------------------------------------

test after-1.1 {every vector keeps the points from the start on} -body {
    set data [dict create time {0 1 2 3 4} a {10 11 12 13 14} b {20 21 22 23 24}]
    after_time $data 2
} -result {time {2 3 4} a {12 13 14} b {22 23 24}}

test after-1.2 {a start between points keeps the later one} -body {
    dict get [after_time [dict create time {0 1 2 3 4} a {10 11 12 13 14}] 1.5] a
} -result {12 13 14}

test after-1.3 {RST_N asserted again: the cut record has one release, the second} -body {
    set rstn [lmap time [dict get $good time] {
        expr {($time > 20e-9 && $time < 100e-9) || $time > 120e-9 ? 1.2 : 0.0}
    }]
    release_time [after_time [dict replace $good rstn $rstn] 100e-9] 1.2
} -match within -result {120e-9 1e-15}

test after-2.1 {no time vector} -body {
    after_time [dict create a {1 2 3}] 1
} -returnCodes error -result {after_time: no vector time}

test after-2.2 {a start past the record} -body {
    after_time [dict create time {0 1e-9 2e-9} a {1 2 3}] 1.5e-9
} -returnCodes error -result {after_time: fewer than two points from 1.500 ns on}

test after-2.3 {a garbled start} -body {
    after_time [dict create time {0 1 2} a {1 2 3}] late
} -returnCodes error -match glob -result {after_time: not a list of finite numbers*}

# ---- start-up ----------------------------------------------------------------------

# 20 mV decaying with 60 ns: the difference to 64 outputs later is 0.433 mV at
# output 9 (230 ns after the release) and 0.310 mV at output 10 (250 ns)
test startup-1.1 {known answer: 20 mV drift, tau 60 ns, settles at output 10, 250 ns} -body {
    set result [startup_time $times [outputs 100 {} 0.02] 20e-9]
    list [dict get $result startup] [dict get $result first] [dict get $result bound] \
        [dict get $result miss] [dict get $result deviation]
} -match within -result [list 250e-9 10 0 9 [expr {0.02 * exp(-230.0 / 60)}] 1e-12]

test startup-1.2 {a falling drift settles at the same output} -body {
    dict get [startup_time $times [outputs 100 {} -0.02] 20e-9] startup
} -match within -result {250e-9 1e-15}

test startup-1.3 {twice the tolerance: output 8, 210 ns} -body {
    dict get [startup_time $times [outputs 100 {} 0.02] 20e-9 0.8e-3] startup
} -match within -result {210e-9 1e-15}

test startup-1.4 {the time counts from the release} -body {
    dict get [startup_time $times [outputs 100 {} 0.02] 40e-9] startup
} -match within -result {230e-9 1e-15}

# HD3 at -50 dBc (0.63 mV) and HD2 at -55 dBc: each output is more than 0.4 mV
# from the pure tone, but equals the output one low-IF period later (review R8)
test startup-2.1 {distorted and settled: settled from the first output} -body {
    set samples [outputs 100 {3 -50 2 -55}]
    set result [startup_time $times $samples 20e-9]
    set residual [::tcl::mathfunc::max {*}[lmap value $samples pure [outputs 100] {
        expr {abs($value - $pure)}
    }]]
    list [dict get $result startup] [dict get $result first] [dict get $result bound] \
        [dict get $result miss] [expr {$residual > 0.4e-3}]
} -match within -result {50e-9 0 0 -1 1 1e-15}

test startup-2.2 {the same record compared over half a period never settles} -body {
    set result [startup_time $times [outputs 100 {3 -50 2 -55}] 20e-9 0.4e-3 32]
    list [dict get $result first] [dict get $result bound]
} -result {68 1}

test startup-2.3 {the last miss counts: 1 mV at output 5, then 0.5 mV at output 20} -body {
    set samples [outputs 100]
    lset samples 5 [expr {[lindex $samples 5] + 1e-3}]
    lset samples 20 [expr {[lindex $samples 20] - 0.5e-3}]
    lset samples 30 [expr {[lindex $samples 30] + 0.39e-3}]
    set result [startup_time $times $samples 20e-9]
    list [dict get $result first] [dict get $result miss] [dict get $result deviation]
} -match within -result {21 20 0.5e-3 1e-9}

test startup-2.4 {the last miss counts: 0.5 mV at output 5, then 1 mV at output 20} -body {
    set samples [outputs 100]
    lset samples 5 [expr {[lindex $samples 5] + 0.5e-3}]
    lset samples 20 [expr {[lindex $samples 20] - 1e-3}]
    lset samples 30 [expr {[lindex $samples 30] + 0.39e-3}]
    set result [startup_time $times $samples 20e-9]
    list [dict get $result first] [dict get $result miss] [dict get $result deviation]
} -match within -result {21 20 1e-3 1e-9}

# tau 400 ns: 2.9 mV still at output 35, the last with a partner 64 outputs on
test startup-3.1 {settling late: a lower bound from the first output without a partner} -body {
    set result [startup_time $times [outputs 100 {} 0.02 400e-9] 20e-9]
    list [dict get $result startup] [dict get $result first] [dict get $result bound] \
        [dict get $result miss] [dict get $result deviation]
} -match within -result [list 770e-9 36 1 35 \
    [expr {0.02 * exp(-750.0 / 400) * (1 - exp(-1280.0 / 400))}] 1e-12]

test startup-3.2 {settled at the last output with a partner is no bound} -body {
    set samples [outputs 100]
    lset samples 34 [expr {[lindex $samples 34] + 1e-3}]
    set result [startup_time $times $samples 20e-9]
    list [dict get $result first] [dict get $result bound]
} -result {35 0}

test startup-4.1 {64 outputs are too few} -body {
    startup_time [lrange $times 0 63] [outputs 64] 20e-9
} -returnCodes error -result {startup_time: 64 outputs, at least 65 needed}

test startup-4.2 {65 outputs give one comparison} -body {
    dict get [startup_time [lrange $times 0 64] [outputs 65] 20e-9] first
} -result 0

test startup-4.3 {a garbled sample} -body {
    startup_time $times [lreplace [outputs 100] 7 7 high] 20e-9
} -returnCodes error -match glob -result {startup_time: not a list of finite numbers*}

test startup-4.4 {times and samples of unequal length} -body {
    startup_time $times [outputs 99] 20e-9
} -returnCodes error -result {startup_time: 100 times and 99 samples}

test startup-4.5 {a missing output: partners 64 outputs apart are not 1.28 us apart} -body {
    startup_time [lreplace $times 40 40] [outputs 99] 20e-9
} -returnCodes error -result {record refused: outputs 0 and 64 are 1300.000 ns apart,\
    1280.000 ns expected}

test startup-4.6 {an output before the release} -body {
    startup_time $times [outputs 100] 80e-9
} -returnCodes error -result {startup_time: first output at 70.000 ns, not after the release at\
    80.000 ns}

test startup-4.7 {a garbled release} -body {
    startup_time $times [outputs 100] soon
} -returnCodes error -match glob -result {startup_time: not a list of finite numbers*}

# ---- a whole record ------------------------------------------------------------------

test startup-5.1 {from a record: release, held outputs, start-up 250 ns at output 10} -body {
    set data [cases::data [cases::signals 40 0 {} drifting]]
    set release [release_time $data 1.2]
    set record [sample_record $data 1.2 all [pulses_before $data 1.2 $release]]
    check_record $data 1.2 $record
    set result [startup_time [dict get $record times] [dict get $record samples] $release]
    list [llength [dict get $record times]] [dict get $result startup] [dict get $result first]
} -match within -result {80 250e-9 10 1e-12}

# ---- first output of a record after the start-up ------------------------------------------

# The benches' outputs: 80 ns + 20 ns x n.
set bench_times [lmap time [output_times 20] {expr {$time + 10e-9}}]

test settled-1.1 {release 20.025 ns, limit 200 ns: the output at 220 ns} -body {
    settled_start $bench_times 20.025e-9 200e-9
} -result 7

test settled-1.2 {the same output with the edges a few ps either way} -body {
    list [settled_start [lmap time $bench_times {expr {$time + 2e-12}}] 20.025e-9 200e-9] \
        [settled_start [lmap time $bench_times {expr {$time - 2e-12}}] 20.025e-9 200e-9]
} -result {7 7}

test settled-1.3 {the nearest output: 9.9 ns after one, 9.9 ns before the next} -body {
    list [settled_start $bench_times 29.9e-9 200e-9] [settled_start $bench_times 30.1e-9 200e-9]
} -result {7 8}

test settled-1.4 {limit 100 ns: output 2 at 120 ns} -body {
    settled_start $bench_times 20.025e-9 100e-9
} -result 2

test settled-2.1 {no output near the limit: the outputs end before it} -body {
    settled_start $bench_times 20e-9 500e-9
} -returnCodes error -result {settled_start: no output within 10.000 ns of 520.000 ns, 500.000 ns\
    after the release}

test settled-2.2 {no output near the limit: a gap in the outputs} -body {
    settled_start [lreplace $bench_times 7 7] 20.025e-9 200e-9
} -returnCodes error -result {settled_start: no output within 10.000 ns of 220.025 ns, 200.000 ns\
    after the release}

test settled-2.3 {garbled times} -body {
    settled_start [lreplace $bench_times 3 3 x] 20e-9 200e-9
} -returnCodes error -match glob -result {settled_start: not a list of finite numbers*}

cleanupTests
