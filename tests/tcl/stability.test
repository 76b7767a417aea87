# ==========================================================================
# stability.test : unity-gain frequency and phase margin of a loop gain
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Loop gain dc / prod(1 + j f / pole): {magnitude phase_deg} at frequency.
proc loop {frequency dc poles} {
    set magnitude $dc
    set phase 0.0
    foreach pole $poles {
        set magnitude [expr {$magnitude / hypot(1, $frequency / $pole)}]
        set phase [expr {$phase - atan($frequency / $pole) * 180 / acos(-1)}]
    }
    list $magnitude $phase
}

# Unity-gain frequency and margin of that loop, by bisection on the formula.
proc exact {dc poles} {
    set low 1.0
    set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [loop $middle $dc $poles] 0] > 1} {set low $middle} else {set high $middle}
    }
    list $low [expr {180 + [lindex [loop $low $dc $poles] 1]}]
}

# Sweep of the loop from 100 Hz to 10 GHz, 50 points a decade: frequencies, magnitudes, phases.
proc sweep {dc poles} {
    set frequencies {}
    set magnitudes {}
    set phases {}
    for {set index 0} {$index <= 400} {incr index} {
        set frequency [expr {100 * 10 ** ($index / 50.0)}]
        lappend frequencies $frequency
        lassign [loop $frequency $dc $poles] magnitude phase
        lappend magnitudes $magnitude
        lappend phases $phase
    }
    list $frequencies $magnitudes $phases
}

# Unity frequency over its exact value, and the margin.
proc relative {margin dc poles} {
    lassign [exact $dc $poles] unity
    list [expr {[dict get $margin unity_hz] / $unity}] [dict get $margin margin_deg]
}

test margin-1.1 {two poles: crossover and margin} -body {
    relative [phase_margin {*}[sweep 1000 {1e4 1e8}]] 1000 {1e4 1e8}
} -match within -result [list 1.0 [lindex [exact 1000 {1e4 1e8}] 1] 0.01]

test margin-1.2 {magnitudes in dB give the same answer} -body {
    lassign [sweep 1000 {1e4 1e8}] frequencies magnitudes phases
    set decibels [lmap value $magnitudes {expr {20 * log10($value)}}]
    relative [phase_margin $frequencies $decibels $phases db] 1000 {1e4 1e8}
} -match within -result [list 1.0 [lindex [exact 1000 {1e4 1e8}] 1] 0.01]

test margin-1.3 {three poles, 45-degree region} -body {
    relative [phase_margin {*}[sweep 1000 {1e4 3e7 1e8}]] 1000 {1e4 3e7 1e8}
} -match within -result [list 1.0 [lindex [exact 1000 {1e4 3e7 1e8}] 1] 0.01]

test margin-1.4 {phases wrapped into -180..180: a negative margin} -body {
    lassign [sweep 1000 {1e4 1e6 3e6}] frequencies magnitudes phases
    set wrapped [lmap phase $phases {expr {$phase < -180 ? $phase + 360 : $phase}}]
    relative [phase_margin $frequencies $magnitudes $wrapped] 1000 {1e4 1e6 3e6}
} -match within -result [list 1.0 [lindex [exact 1000 {1e4 1e6 3e6}] 1] 0.01]

test margin-1.5 {the exact margin of that loop is negative} -body {
    expr {[lindex [exact 1000 {1e4 1e6 3e6}] 1] < -10}
} -result 1

test margin-1.6 {phases given 360 degrees up} -body {
    lassign [sweep 1000 {1e4 1e8}] frequencies magnitudes phases
    set raised [lmap phase $phases {expr {$phase + 360}}]
    relative [phase_margin $frequencies $magnitudes $raised] 1000 {1e4 1e8}
} -match within -result [list 1.0 [lindex [exact 1000 {1e4 1e8}] 1] 0.01]

test margin-2.1 {a loop gain of the wrong sign, its phase starting at 180} -body {
    lassign [sweep 1000 {1e4 1e8}] frequencies magnitudes phases
    phase_margin $frequencies $magnitudes [lmap phase $phases {expr {$phase + 180}}]
} -returnCodes error -match glob -result {phase_margin: phase starts at 179.4* deg, not near 0}

test margin-2.2 {no unity-gain crossing} -body {
    phase_margin {*}[sweep 0.5 {1e4 1e8}]
} -returnCodes error -result {phase_margin: 0 unity-gain crossings from above, one needed}

test margin-2.3 {above unity over the whole sweep} -body {
    phase_margin {*}[sweep 1e12 {1e4 1e8}]
} -returnCodes error -result {phase_margin: 0 unity-gain crossings from above, one needed}

test margin-2.4 {two crossings} -body {
    lassign [sweep 1000 {1e4 1e8}] frequencies magnitudes phases
    set peaked [lmap frequency $frequencies magnitude $magnitudes {
        expr {$frequency > 2e8 && $frequency < 5e8 ? 2.0 : $magnitude}
    }]
    phase_margin $frequencies $peaked $phases
} -returnCodes error -result {phase_margin: 3 unity-gain crossings from above, one needed}

test margin-2.5 {dB data passed as linear} -body {
    lassign [sweep 1000 {1e4 1e8}] frequencies magnitudes phases
    phase_margin $frequencies [lmap value $magnitudes {expr {20 * log10($value)}}] $phases
} -returnCodes error -match glob -result {phase_margin: magnitude -*}

test margin-2.6 {unknown magnitude scale} -body {
    phase_margin {*}[sweep 1000 {1e4 1e8}] neper
} -returnCodes error -result {phase_margin: scale is linear or db, not neper}

test margin-2.7 {lists of unequal length} -body {
    lassign [sweep 1000 {1e4 1e8}] frequencies magnitudes phases
    phase_margin $frequencies $magnitudes [lrange $phases 1 end]
} -returnCodes error -result {phase_margin: 401 times and 400 values}

test margin-2.8 {garbled phase} -body {
    lassign [sweep 1000 {1e4 1e8}] frequencies magnitudes phases
    phase_margin $frequencies $magnitudes [lreplace $phases 3 3 -]
} -returnCodes error -match glob -result {phase_margin: not a list of finite numbers*}

cleanupTests
