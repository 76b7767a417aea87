# ==========================================================================
# fas_taps.tcl : complex tap gains of the sampler core
# ==========================================================================

package require Tcl 8.6
package require fas_measure
package provide fas_taps 1.0

namespace eval fas_taps {
    namespace export read_held held_gain tap_rejection_db set_rejections sample_instant
    # lines the core bench writes for each run
    variable held_line {^core_held unit (\S+) run (\S+) at (\S+) vod (\S+)$}
}

# ---- held outputs -----------------------------------------------------------

# Held outputs of the core bench's log: dict "unit,run" -> {time vod}, every unit
# 0..units-1 with every run 0..runs-1 exactly once.
proc fas_taps::read_held {path {units 8} {runs 5}} {
    variable held_line
    if {![file isfile $path] || ![file readable $path]} {
        error "read_held: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set held [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {![string match "core_held *" $line]} continue
        if {![regexp $held_line $line -> unit run time value]
                || ![string is integer -strict $unit] || ![string is integer -strict $run]
                || ![string is double -strict $time] || ![string is double -strict $value]} {
            error "read_held: $path line $number is garbled: [string range $line 0 80]"
        }
        if {$unit < 0 || $unit >= $units || $run < 0 || $run >= $runs} {
            error "read_held: $path line $number: no unit $unit run $run expected"
        }
        if {[dict exists $held $unit,$run]} {
            error "read_held: $path holds unit $unit run $run twice"
        }
        fas_measure::require_numbers read_held [list $time $value]
        dict set held $unit,$run [list $time $value]
    }
    for {set unit 0} {$unit < $units} {incr unit} {
        for {set run 0} {$run < $runs} {incr run} {
            if {![dict exists $held $unit,$run]} {
                error "read_held: $path lacks unit $unit run $run"
            }
        }
    }
    return $held
}

# ---- gains ------------------------------------------------------------------
# A tap gain is {re im}: a unit sampling A cos(2 pi f t + phase) at t_k holds
# Re(G A e^(j phase)), so G = g e^(j 2 pi f t_k) for a gain g.

# Tap gain from the outputs held at cosine phases 0 and 90 degrees, less the
# output held with no input (the transfer's own offset).
proc fas_taps::held_gain {zero at0 at90 amplitude} {
    fas_measure::require_numbers held_gain [list $zero $at0 $at90 $amplitude]
    if {!($amplitude > 0)} {error "held_gain: amplitude $amplitude"}
    list [expr {($at0 - $zero) / double($amplitude)}] [expr {-($at90 - $zero) / double($amplitude)}]
}

# Rejection in dB: |sum of the passband gains| over |sum of the folding-tone gains|.
proc fas_taps::tap_rejection_db {passband folding} {
    if {[llength $passband] == 0 || [llength $passband] != [llength $folding]} {
        error "tap_rejection_db: [llength $passband] passband and [llength $folding] folding gains"
    }
    foreach what {passband folding} {
        set re 0.0
        set im 0.0
        foreach gain [set $what] {
            if {[llength $gain] != 2} {error "tap_rejection_db: gain '$gain' is not {re im}"}
            fas_measure::require_numbers tap_rejection_db $gain
            set re [expr {$re + [lindex $gain 0]}]
            set im [expr {$im + [lindex $gain 1]}]
        }
        set $what [expr {hypot($re, $im)}]
    }
    if {$passband == 0 || $folding == 0} {
        error "tap_rejection_db: a sum of gains is zero"
    }
    expr {20 * log10($passband / $folding)}
}

# Rejection of each set and the worse: dict A, B, worst. gains: dict unit ->
# {passband-gain folding-gain}; the sets are fas_measure's.
proc fas_taps::set_rejections {gains} {
    set result [dict create]
    foreach {name members} $fas_measure::units {
        set passband {}
        set folding {}
        foreach unit $members {
            if {![dict exists $gains $unit]} {error "set_rejections: no gains of unit $unit"}
            lassign [dict get $gains $unit] low high
            lappend passband $low
            lappend folding $high
        }
        dict set result $name [tap_rejection_db $passband $folding]
    }
    dict set result worst [expr {min([dict get $result A], [dict get $result B])}]
    return $result
}

# Sampling instant of a unit relative to its slot (unit x period), in seconds,
# from its gain at frequency; the gain's sign is taken as that of its real part.
proc fas_taps::sample_instant {gain frequency unit {period ""}} {
    if {$period eq ""} {set period $fas_measure::period}
    fas_measure::require_numbers sample_instant [concat $gain [list $frequency $unit $period]]
    if {[llength $gain] != 2 || !($frequency > 0)} {
        error "sample_instant: gain '$gain' at $frequency Hz"
    }
    lassign $gain re im
    set turn [expr {-2 * acos(-1) * $frequency * $unit * $period}]
    set real [expr {$re * cos($turn) - $im * sin($turn)}]
    set imaginary [expr {$re * sin($turn) + $im * cos($turn)}]
    if {$real == 0 && $imaginary == 0} {error "sample_instant: zero gain"}
    if {$real < 0} {
        set real [expr {-$real}]
        set imaginary [expr {-$imaginary}]
    }
    expr {atan2($imaginary, $real) / (2 * acos(-1) * $frequency)}
}
