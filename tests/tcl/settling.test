# ==========================================================================
# settling.test : settling time of a step
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Times from 0 to end in steps, in seconds.
proc times {end step} {
    set times {}
    for {set index 0} {$index <= round($end / $step)} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

# Triangular bump of height at centre, 0.2 ns each side.
proc bump {time centre height} {
    expr {$height * max(0.0, 1 - abs($time - $centre) / 0.2e-9)}
}

set grid [times 30e-9 10e-12]
# first-order step, tau = 1 ns
set step [lmap time $grid {expr {1 - exp(-$time / 1e-9)}}]

test settling-1.1 {first-order step to 0.2 %: tau ln 500} -body {
    settling_time $grid $step 0 30e-9
} -match within -result [list [expr {1e-9 * log(500)}] 1e-13]

test settling-1.2 {a falling step settles at the same time} -body {
    settling_time $grid [lmap value $step {expr {2 - $value}}] 0 30e-9
} -match within -result [list [expr {1e-9 * log(500)}] 1e-13]

test settling-1.3 {1 % tolerance: tau ln 100} -body {
    settling_time $grid $step 0 30e-9 0.01
} -match within -result [list [expr {1e-9 * log(100)}] 1e-13]

test settling-1.4 {time counts from t0} -body {
    set late [lmap time $grid {expr {$time < 2e-9 ? 0.0 : 1 - exp(-($time - 2e-9) / 1e-9)}}]
    settling_time $grid $late 2e-9 30e-9
} -match within -result [list [expr {1e-9 * log(500)}] 1e-13]

test settling-1.5 {band from the step |v(tf) - v(t0)|, not from v(tf)} -body {
    settling_time $grid [lmap value $step {expr {$value + 5.0}}] 0 30e-9
} -match within -result [list [expr {1e-9 * log(500)}] 1e-13]

# glitches after the step has settled: the last exit from the band counts
test settling-2.1 {1 % glitch at 10 ns, then 0.5 % at 12 ns} -body {
    set values [lmap time $grid value $step {
        expr {$value + [bump $time 10e-9 0.01] + [bump $time 12e-9 0.005]}
    }]
    settling_time $grid $values 0 30e-9
} -match within -result {12.12e-9 1e-12}

test settling-2.2 {0.5 % glitch at 10 ns, then 1 % at 12 ns} -body {
    set values [lmap time $grid value $step {
        expr {$value + [bump $time 10e-9 0.005] + [bump $time 12e-9 0.01]}
    }]
    settling_time $grid $values 0 30e-9
} -match within -result {12.16e-9 1e-12}

test settling-2.3 {a later glitch inside the band does not count} -body {
    set values [lmap time $grid value $step {
        expr {$value + [bump $time 10e-9 0.01] - [bump $time 12e-9 0.001]}
    }]
    settling_time $grid $values 0 30e-9
} -match within -result {10.16e-9 1e-12}

test settling-2.4 {a negative glitch counts as a positive one} -body {
    set values [lmap time $grid value $step {expr {$value - [bump $time 12e-9 0.01]}}]
    settling_time $grid $values 0 30e-9
} -match within -result {12.16e-9 1e-12}

test settling-3.1 {window beyond the record} -body {
    settling_time $grid $step 0 31e-9
} -returnCodes error -match glob -result {value_at: 31e-9 s outside the record*}

test settling-3.2 {window before the record} -body {
    settling_time $grid $step -1e-9 20e-9
} -returnCodes error -match glob -result {value_at: -1e-9 s outside the record*}

test settling-3.3 {no step} -body {
    settling_time $grid [lrepeat [llength $grid] 0.5] 0 30e-9
} -returnCodes error -result {settling_time: no step from 0 to 30e-9 s}

test settling-3.4 {a ramp sampled too coarsely to enter the band} -body {
    settling_time {0 1e-9 2e-9 3e-9 4e-9} {0.0 0.25 0.5 0.75 1.0} 0 4e-9
} -returnCodes error -result {settling_time: never inside the band before 4e-9 s}

test settling-3.5 {undamped ringing settles only at the end of the window} -body {
    set values [lmap time $grid {expr {1 + 0.1 * sin(2 * acos(-1) * 1e9 * $time + 1)}}]
    expr {29.9e-9 - [settling_time $grid $values 0 29.9e-9] < 0.1e-9}
} -result 1

test settling-3.6 {final time before the start} -body {
    settling_time $grid $step 10e-9 5e-9
} -returnCodes error -result {settling_time: window 10e-9 .. 5e-9 s, tolerance 0.002}

test settling-3.7 {garbled waveform} -body {
    settling_time $grid [lreplace $step 5 5 high] 0 30e-9
} -returnCodes error -match glob -result {settling_time: not a list of finite numbers*}

test settling-3.8 {lists of unequal length} -body {
    settling_time $grid [lrange $step 1 end] 0 30e-9
} -returnCodes error -match glob -result {settling_time: * times and * values}

cleanupTests
