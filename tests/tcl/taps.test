# ==========================================================================
# taps.test : tap gains, instants and rejection of the sampler core
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require fas_taps
namespace import -force ::fas_taps::*

set pi [expr {acos(-1)}]
set low 200.78125e6
set high 250.78125e6

# Gain {re im} of a tap of weight g sampling at time t for a tone of frequency f.
proc tap {g t f} {
    set angle [expr {2 * acos(-1) * $f * $t}]
    list [expr {$g * cos($angle)}] [expr {$g * sin($angle)}]
}

# Output held for A cos(2 pi f t + phase) by a tap of gain {re im}, plus offset.
proc held {gain amplitude phase_deg offset} {
    lassign $gain re im
    set phase [expr {$phase_deg * acos(-1) / 180}]
    expr {$offset + $amplitude * ($re * cos($phase) - $im * sin($phase))}
}

# Gains of one set: four equal taps at k x 5 ns, delay late (s) added to tap late_unit.
proc set_gains {f {weights {0.25 0.25 0.25 0.25}} {late 0} {late_unit -1}} {
    set gains {}
    foreach unit {0 1 2 3} weight $weights {
        set t [expr {$unit * 5e-9 + ($unit == $late_unit ? $late : 0)}]
        lappend gains [tap $weight $t $f]
    }
    return $gains
}

# Ideal four-tap boxcar rejection between the two tones, in dB.
set ideal [expr {20 * log10(abs(sin(4 * $pi * $low * 5e-9) / sin($pi * $low * 5e-9))
    / abs(sin(4 * $pi * $high * 5e-9) / sin($pi * $high * 5e-9)))}]

# Core bench log with the held output of every unit and run; skip drops one, twice repeats one.
proc held_log {path {skip ""} {twice ""} {garble ""}} {
    set channel [open $path w]
    puts $channel "Circuit: * core"
    for {set unit 0} {$unit < 8} {incr unit} {
        for {set run 0} {$run < 5} {incr run} {
            if {"$unit,$run" eq $skip} continue
            set value [format %.6g [expr {0.001 * $unit + 0.01 * $run}]]
            if {"$unit,$run" eq $garble} {set value 0.0x1}
            puts $channel "core_held unit $unit run $run at 3.1E-08 vod $value"
            if {"$unit,$run" eq $twice} {puts $channel "core_held unit $unit run $run at 3.1E-08 vod $value"}
        }
    }
    puts $channel "Note: Simulation executed from .control section"
    close $channel
    return $path
}

# ---- gain from two phases ----------------------------------------------------------

test taps-1.1 {a known gain comes back from its held outputs, offset removed} -body {
    set gain {0.21 -0.13}
    held_gain 0.0123 [held $gain 0.2 0 0.0123] [held $gain 0.2 90 0.0123] 0.2
} -match within -result {0.21 -0.13 1e-12}

test taps-1.2 {the 90-degree run sets the imaginary part's sign} -body {
    set gain {0.0 0.25}
    held_gain 0 [held $gain 0.2 0 0] [held $gain 0.2 90 0] 0.2
} -match within -result {0.0 0.25 1e-12}

test taps-1.3 {phases given in the wrong order give another gain} -body {
    set gain {0.2 0.1}
    held_gain 0 [held $gain 0.2 90 0] [held $gain 0.2 0 0] 0.2
} -match within -result {-0.1 -0.2 1e-12}

test taps-1.4 {the amplitude divides the gain} -body {
    held_gain 0 0.1 0 0.4
} -match within -result {0.25 0.0 1e-12}

test taps-2.1 {zero amplitude} -body {
    held_gain 0 0.1 0.1 0
} -returnCodes error -result {held_gain: amplitude 0}

test taps-2.2 {a garbled output} -body {
    held_gain 0 0.1 abc 0.2
} -returnCodes error -match glob -result {held_gain: not a list of finite numbers: *}

# ---- rejection -----------------------------------------------------------------------

test taps-3.1 {an ideal boxcar rejects 250.78 MHz by 35.3 dB} -body {
    list [tap_rejection_db [set_gains $low] [set_gains $high]] [format %.1f $ideal]
} -match within -result [list $ideal 35.3 1e-9]

test taps-3.2 {folding gains twice as large lose 6.02 dB} -body {
    set folding [lmap gain [set_gains $high] {lmap part $gain {expr {2 * $part}}}]
    expr {[tap_rejection_db [set_gains $low] $folding] - $ideal}
} -match within -result [list [expr {-20 * log10(2)}] 1e-9]

test taps-3.3 {tones in the wrong order give the negative} -body {
    tap_rejection_db [set_gains $high] [set_gains $low]
} -match within -result [list [expr {-$ideal}] 1e-9]

test taps-3.4 {unit 2 sampling 43 ps late fails 30 dB} -body {
    set weights {0.25 0.25 0.25 0.25}
    tap_rejection_db [set_gains $low $weights 43e-12 2] [set_gains $high $weights 43e-12 2]
} -match within -result {29.95 0.01}

test taps-3.5 {a fifth tap of 2.5 % of the gain beside unit 0 fails 30 dB} -body {
    tap_rejection_db [concat [set_gains $low] [list [tap 0.025 0 $low]]] \
        [concat [set_gains $high] [list [tap 0.025 0 $high]]]
} -match within -result {28.32 0.01}

test taps-4.1 {unequal counts of gains} -body {
    tap_rejection_db [set_gains $low] [lrange [set_gains $high] 0 2]
} -returnCodes error -result {tap_rejection_db: 4 passband and 3 folding gains}

test taps-4.2 {no gains} -body {
    tap_rejection_db {} {}
} -returnCodes error -result {tap_rejection_db: 0 passband and 0 folding gains}

test taps-4.3 {a gain that is not a pair} -body {
    tap_rejection_db {{0.25 0} {0.25}} {{0.1 0} {0.1 0}}
} -returnCodes error -result {tap_rejection_db: gain '0.25' is not {re im}}

test taps-4.4 {folding gains that cancel exactly} -body {
    tap_rejection_db {{0.25 0} {0.25 0}} {{0.1 0} {-0.1 0}}
} -returnCodes error -result {tap_rejection_db: a sum of gains is zero}

# ---- the worse set ----------------------------------------------------------------------

# dict unit -> {passband folding} with set B's weights given
proc core_gains {a_weights b_weights} {
    set gains {}
    foreach unit {0 1 2 3} low [set_gains $::low $a_weights] high [set_gains $::high $a_weights] {
        dict set gains $unit [list $low $high]
    }
    foreach unit {4 5 6 7} low [set_gains $::low $b_weights] high [set_gains $::high $b_weights] {
        dict set gains $unit [list $low $high]
    }
    return $gains
}

test taps-5.1 {set B the worse} -body {
    set result [set_rejections [core_gains {0.25 0.25 0.25 0.25} {0.26 0.25 0.25 0.25}]]
    list [expr {[dict get $result A] - $ideal}] [expr {[dict get $result worst] == [dict get $result B]}] \
        [expr {[dict get $result B] < $ideal - 1}]
} -match within -result {0.0 1 1 1e-9}

test taps-5.2 {set A the worse} -body {
    set result [set_rejections [core_gains {0.26 0.25 0.25 0.25} {0.25 0.25 0.25 0.25}]]
    list [expr {[dict get $result B] - $ideal}] [expr {[dict get $result worst] == [dict get $result A]}] \
        [expr {[dict get $result A] < $ideal - 1}]
} -match within -result {0.0 1 1 1e-9}

test taps-5.3 {a unit without gains} -body {
    set_rejections [dict remove [core_gains {0.25 0.25 0.25 0.25} {0.25 0.25 0.25 0.25}] 6]
} -returnCodes error -result {set_rejections: no gains of unit 6}

# ---- sampling instant ----------------------------------------------------------------------

test taps-6.1 {a unit 12 ps after its slot} -body {
    sample_instant [tap 0.25 [expr {3 * 5e-9 + 12e-12}] $low] $low 3
} -match within -result {12e-12 1e-18}

test taps-6.2 {an early unit of negative gain} -body {
    sample_instant [tap -0.25 [expr {6 * 5e-9 - 7e-12}] $low] $low 6
} -match within -result {-7e-12 1e-18}

test taps-6.3 {a zero gain} -body {
    sample_instant {0 0} $low 1
} -returnCodes error -result {sample_instant: zero gain}

# ---- the bench's log ----------------------------------------------------------------------

test taps-7.1 {every unit and run read} -body {
    set held [read_held [held_log [makeFile {} held_good.txt]]]
    list [dict size $held] [dict get $held 3,2] [dict get $held 7,4]
} -result {40 {3.1E-08 0.023} {3.1E-08 0.047}}

test taps-7.2 {a missing run} -body {
    read_held [held_log [makeFile {} held_missing.txt] 5,3]
} -returnCodes error -match glob -result {read_held: * lacks unit 5 run 3}

test taps-7.3 {a run written twice} -body {
    read_held [held_log [makeFile {} held_twice.txt] "" 2,1]
} -returnCodes error -match glob -result {read_held: * holds unit 2 run 1 twice}

test taps-7.4 {a garbled value} -body {
    read_held [held_log [makeFile {} held_garbled.txt] "" "" 4,0]
} -returnCodes error -match glob -result {read_held: * line * is garbled: core_held unit 4 run 0 at 3.1E-08 vod 0.0x1}

test taps-7.5 {no log} -body {
    read_held [file join [temporaryDirectory] no_such_log.txt]
} -returnCodes error -match glob -result {read_held: cannot read *}

test taps-7.6 {an empty log} -body {
    read_held [makeFile {} held_empty.txt]
} -returnCodes error -match glob -result {read_held: * lacks unit 0 run 0}

cleanupTests
