# ==========================================================================
# crossings.test : threshold crossings and values at a time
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

cleanupTests
