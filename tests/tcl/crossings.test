# ==========================================================================
# crossings.test : threshold crossings, values at a time and means
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# a triangle: rises 0-1 s, falls 1-2 s, rises 2-3 s, falls 3-4 s
set triangle_times {0 1 2 3 4}
set triangle_values {0.0 1.0 0.0 1.0 0.0}

# ---- crossings -------------------------------------------------------------

test crossings-1.1 {rising crossings, interpolated} -body {
    crossings $triangle_times $triangle_values 0.25 rise
} -match within -result {0.25 2.25 1e-12}

test crossings-1.2 {falling crossings, interpolated} -body {
    crossings $triangle_times $triangle_values 0.25 fall
} -match within -result {1.75 3.75 1e-12}

test crossings-1.3 {both edges in time order} -body {
    crossings $triangle_times $triangle_values 0.25 both
} -match within -result {0.25 1.75 2.25 3.75 1e-12}

test crossings-1.4 {a falling-edge-only clock has no rising crossings} -body {
    set times {0 1e-9 1.05e-9 2e-9}
    set clock {1.2 1.2 0.0 0.0}
    list [crossings $times $clock 0.6 rise] [crossings $times $clock 0.6 fall]
} -result {{} 1.025e-9}

test crossings-1.5 {a level met at a sample counts once each way} -body {
    set times {0 1 2 3}
    set values {0.0 0.5 0.0 0.0}
    list [crossings $times $values 0.5 rise] [crossings $times $values 0.5 fall]
} -result {1.0 1.0}

test crossings-1.6 {a negative level} -body {
    crossings {0 1 2} {0.0 -1.0 0.0} -0.75 both
} -match within -result {0.75 1.25 1e-12}

test crossings-2.1 {unknown edge} -body {
    crossings $triangle_times $triangle_values 0.25 up
} -returnCodes error -result {crossings: edge is rise, fall or both, not up}

test crossings-2.2 {lists of unequal length} -body {
    crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -result {edges: 3 times and 2 values}

test crossings-2.3 {empty waveform} -body {
    crossings {} {} 0.5 rise
} -returnCodes error -result {edges: 0 times and 0 values}

test crossings-2.4 {non-numeric value} -body {
    crossings {0 1 2} {0 1 x} 0.5 rise
} -returnCodes error -match glob -result {edges: not a list of finite numbers: *}

# ---- value at a time -------------------------------------------------------

test value-1.1 {interpolated between samples} -body {
    list [value_at $triangle_times $triangle_values 0.3] \
        [value_at $triangle_times $triangle_values 1.2]
} -match within -result {0.3 0.8 1e-12}

test value-1.2 {at the first and last samples} -body {
    list [value_at {0 1 2} {5.0 6.0 7.0} 0] [value_at {0 1 2} {5.0 6.0 7.0} 2]
} -match within -result {5.0 7.0 0}

test value-2.1 {before the record} -body {
    value_at {0 1 2} {5.0 6.0 7.0} -0.1
} -returnCodes error -match glob -result {value_at: -0.1 s outside the record 0 .. 2 s}

test value-2.2 {after the record} -body {
    value_at {0 1 2} {5.0 6.0 7.0} 2.5
} -returnCodes error -match glob -result {value_at: 2.5 s outside the record*}

test value-2.3 {no time} -body {
    value_at {0 1 2} {5.0 6.0 7.0} later
} -returnCodes error -result {value_at: no waveform or no time}

test value-2.4 {empty waveform} -body {
    value_at {} {} 0
} -returnCodes error -result {value_at: no waveform or no time}

# ---- mean over a window ------------------------------------------------------

test mean-1.1 {a ramp between two samples: the value at the middle} -body {
    mean_over {0 10} {0.0 1.0} 2 4
} -match within -result {0.3 1e-12}

test mean-1.2 {a window across samples, its ends interpolated} -body {
    mean_over $triangle_times $triangle_values 0.5 2.25
} -match within -result [list [expr {0.90625 / 1.75}] 1e-12]

test mean-1.3 {a late step weighs by its time, not by its samples} -body {
    mean_over {0 1 1.001 2 3 4 5 6 7 8} {0.0 0.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0} 0 8
} -match within -result {0.8749375 1e-9}

test mean-1.4 {0.55 V with 10 mV of ripple over whole periods} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        set time [expr {$index * 1e-11}]
        lappend times $time
        lappend values [expr {0.55 + 0.01 * sin(2 * acos(-1) * $time / 1e-9)}]
    }
    mean_over $times $values 1e-9 6e-9
} -match within -result {0.55 1e-9}

test mean-2.1 {a window reversed} -body {
    mean_over {0 10} {0.0 1.0} 4 2
} -returnCodes error -result {mean_over: window 4000000000.000 ns .. 2000000000.000 ns}

test mean-2.2 {a window beyond the record} -body {
    mean_over {0 10} {0.0 1.0} 2 11
} -returnCodes error -match glob -result {value_at: 11 s outside the record*}

test mean-2.3 {a garbled value} -body {
    mean_over {0 1 2} {0.0 x 1.0} 0 2
} -returnCodes error -match glob -result {mean_over: not a list of finite numbers*}

test mean-2.4 {lists of unequal length} -body {
    mean_over {0 1 2} {0.0 1.0} 0 1
} -returnCodes error -result {mean_over: 3 times and 2 values}

cleanupTests
