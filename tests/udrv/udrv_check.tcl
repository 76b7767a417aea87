# ==========================================================================
# udrv_check.tcl : checks of one unit-driver record
# ==========================================================================

package require Tcl 8.6
package require fas_measure

namespace eval udrv_check {
    variable vectors {clki trk smp bp in}
    # frames in a record; TRK rises once more at its end
    variable frames 3
    # pass windows
    variable fall_window {0 250e-12}
    variable in_window {0.15e-9 0.5e-9}
    variable rise_window {0.3e-9 0.8e-9}
    variable closed_fraction 0.1
    # the closed figure starts this long after BP's fall
    variable settle 0.5e-9
    # allowed error of the bench's own edge placement
    variable placement_tolerance 20e-12
}

# Number of elements of a sorted list in [start, end).
proc udrv_check::count_in {values start end} {
    llength [lmap value $values {
        if {$value >= $start && $value < $end} {set value} else continue
    }]
}

# First element of a sorted list in [start, end), or "" if none.
proc udrv_check::first_in {values start end} {
    foreach value $values {
        if {$value >= $end} break
        if {$value >= $start} {return $value}
    }
    return ""
}

# Element of a list nearest to time.
proc udrv_check::nearest {values time} {
    set best ""
    foreach value $values {
        if {$best eq "" || abs($value - $time) < abs($best - $time)} {set best $value}
    }
    return $best
}

# Highest value of a waveform after start up to end: samples after start, the value at end.
proc udrv_check::peak {times values start end} {
    set highest [::fas_measure::value_at $times $values $end]
    foreach time $times value $values {
        if {$time >= $end} break
        if {$time > $start && $value > $highest} {set highest $value}
    }
    return $highest
}

# A time difference in whole picoseconds, or "-" when missing.
proc udrv_check::ps {value} {
    expr {$value eq "" ? "-" : round($value * 1e12)}
}

# Check that the bench placed TRK's and SMP's edges late by their set delays after CLKI falls.
proc udrv_check::placement {clki_falls edges late what} {
    variable placement_tolerance
    set reasons {}
    foreach edge $edges {
        set measured [expr {$edge - [nearest $clki_falls $edge]}]
        if {abs($measured - $late) > $placement_tolerance} {
            lappend reasons "bench: $what edge at [::fas_measure::ns $edge] is [ps $measured] ps\
                after CLKI falls, [ps $late] ps set"
            break
        }
    }
    return $reasons
}

# Every vector's crossings of VDDD/2, as NAME_rise and NAME_fall, after checking the record.
proc udrv_check::crossings_of {data vddd vectors what} {
    foreach name [concat time $vectors] {
        if {![dict exists $data $name]} {error "$what: no vector $name"}
    }
    if {![string is double -strict $vddd] || $vddd <= 0} {error "$what: vddd $vddd"}
    set time [dict get $data time]
    set half [expr {$vddd / 2.0}]
    set found {}
    foreach name $vectors {
        foreach edge {rise fall} {
            dict set found ${name}_$edge [::fas_measure::crossings $time [dict get $data $name] \
                $half $edge]
        }
    }
    return $found
}

# Judge a record: dict figures (text) and reasons (empty when it passes).
proc udrv_check::judge {data vddd trk_late smp_late} {
    variable vectors
    variable frames
    variable fall_window
    variable in_window
    variable rise_window
    variable closed_fraction
    variable settle
    set found [crossings_of $data $vddd $vectors "udrv record"]
    dict with found {}
    set time [dict get $data time]
    set low [expr {$closed_fraction * $vddd}]
    set bp_low_falls [::fas_measure::crossings $time [dict get $data bp] $low fall]
    set bp_low_rises [::fas_measure::crossings $time [dict get $data bp] $low rise]
    set end [lindex $time end]

    # ---- the bench itself ----------------------------------------------------
    set reasons {}
    if {[llength $trk_rise] != $frames + 1 || [llength $trk_fall] != $frames
            || [llength $smp_fall] != $frames || [llength $smp_rise] < $frames} {
        return [dict create figures "" reasons [list "bench: TRK rises [llength $trk_rise],\
            falls [llength $trk_fall] times, SMP falls [llength $smp_fall] times;\
            [expr {$frames + 1}], $frames and $frames expected"]]
    }
    lappend reasons {*}[placement $clki_fall [concat $trk_rise $trk_fall] $trk_late TRK]
    lappend reasons {*}[placement $clki_fall [concat $smp_rise $smp_fall] $smp_late SMP]

    # ---- each frame: from one TRK rise to the next ----------------------------
    set fall_figures {}
    set in_figures {}
    set closed_figures {}
    for {set frame 0} {$frame < $frames} {incr frame} {
        set start [lindex $trk_rise $frame]
        set next [lindex $trk_rise $frame+1]
        set label "frame [expr {$frame + 1}]"
        set sampling [lmap edge $clki_rise {
            if {$edge > [lindex $smp_rise $frame] && $edge < [lindex $smp_fall $frame]} {
                set edge
            } else continue
        }]
        if {[llength $sampling] != 1} {
            lappend reasons "bench: $label has [llength $sampling] rising CLKI edges inside SMP"
            lappend fall_figures -
            lappend in_figures -
            lappend closed_figures -
            continue
        }
        set falls [count_in $bp_fall $start $next]
        set fall [first_in $bp_fall $start $next]
        if {$falls != 1} {
            lappend reasons "$label: BP falls $falls times"
        }
        if {$fall eq ""} {
            lappend fall_figures -
            lappend in_figures -
            lappend closed_figures -
            continue
        }
        # sampling edge
        set delay [expr {$fall - $sampling}]
        lappend fall_figures [ps $delay]
        lassign $fall_window shortest longest
        if {!($delay >= $shortest && $delay <= $longest)} {
            lappend reasons "$label: BP falls [ps $delay] ps after CLKI rises,\
                [ps $shortest] to [ps $longest] ps allowed"
        }
        # input switch
        set in_edge [first_in $in_fall $fall $next]
        set in_delay [expr {$in_edge eq "" ? "" : $in_edge - $fall}]
        lappend in_figures [ps $in_delay]
        lassign $in_window shortest longest
        if {$in_delay eq "" || !($in_delay >= $shortest && $in_delay <= $longest)} {
            lappend reasons "$label: IN falls [ps $in_delay] ps after BP,\
                [ps $shortest] to [ps $longest] ps allowed"
        }
        # closed until TRK rises again; the figure is the peak once the fall has settled
        set closed [first_in $bp_low_falls $fall $next]
        if {$closed eq ""} {
            lappend closed_figures -
            lappend reasons "$label: BP does not reach 10 % of VDDD before TRK rises again"
        } else {
            set settled [expr {max($closed, $fall + $settle)}]
            set highest [peak $time [dict get $data bp] $settled $next]
            lappend closed_figures [expr {round($highest * 1e3)}]
            set reopen [first_in $bp_low_rises $closed $next]
            if {$reopen ne ""} {
                lappend reasons "$label: BP reopens through 10 % of VDDD at\
                    [::fas_measure::ns $reopen] before TRK rises again"
            }
        }
    }
    set outside [expr {[llength $bp_fall] - [count_in $bp_fall [lindex $trk_rise 0] \
        [lindex $trk_rise $frames]]}]
    if {$outside} {
        lappend reasons "BP falls $outside times outside the frames"
    }

    # ---- track starts: every TRK rise ------------------------------------------
    set rise_figures {}
    lassign $rise_window shortest longest
    foreach start $trk_rise stop [concat $trk_fall $end] {
        set rise [first_in $bp_rise $start $stop]
        set delay [expr {$rise eq "" ? "" : $rise - $start}]
        lappend rise_figures [ps $delay]
        if {$delay eq "" || !($delay >= $shortest && $delay <= $longest)} {
            lappend reasons "BP rises [ps $delay] ps after TRK at [::fas_measure::ns $start],\
                [ps $shortest] to [ps $longest] ps allowed"
        }
    }
    set figures [format "bp_fall_ps=%s in_after_bp_ps=%s bp_peak_closed_mV=%s bp_rise_ps=%s" \
        [join $fall_figures /] [join $in_figures /] [join $closed_figures /] \
        [join $rise_figures /]]
    dict create figures $figures reasons $reasons
}

# ---- the clear of an idle set ---------------------------------------------------------
# Reads the record clear_bench.sp writes: CLRN low once, from the falling edge after
# the second sample into the track of the third. From 1 ns after CLRN falls until the
# third sample BP stays above 90 % of VDDD (bottom-plate and common-mode switches
# closed, with no fall before the sample), from CLRN's fall until TRK rises IN stays
# below 10 % (input switches open), and the third sample's BP fall still lies in the
# fall window. Figures: BP's lowest and IN's highest in the clear in mV, and that
# fall's delay in ps.
namespace eval udrv_check {
    variable clear_vectors {clki trk smp clrn bp in}
    variable clear_open 0.9
    variable clear_settle 1e-9
}

# Lowest value of a waveform after start up to end: samples after start, the value at end.
proc udrv_check::lowest {times values start end} {
    set low [::fas_measure::value_at $times $values $end]
    foreach time $times value $values {
        if {$time >= $end} break
        if {$time > $start && $value < $low} {set low $value}
    }
    return $low
}

proc udrv_check::clear_judge {data vddd} {
    variable clear_vectors
    variable clear_open
    variable clear_settle
    variable closed_fraction
    variable fall_window
    set found [crossings_of $data $vddd $clear_vectors "clear record"]
    dict with found {}
    set time [dict get $data time]
    if {[llength $clrn_fall] != 1 || [llength $clrn_rise] != 1
            || [lindex $clrn_rise 0] <= [lindex $clrn_fall 0]} {
        return [dict create figures "" reasons [list "bench: CLRN falls [llength $clrn_fall]\
            and rises [llength $clrn_rise] times; once each, in that order, expected"]]
    }
    set start [lindex $clrn_fall 0]
    set end [lindex $time end]
    set track [first_in $trk_rise $start $end]
    set smp_start [first_in $smp_rise $start $end]
    set sampling [expr {$smp_start eq "" ? "" : [first_in $clki_rise $smp_start $end]}]
    if {$track eq "" || $sampling eq "" || $track > $sampling} {
        return [dict create figures "" reasons [list "bench: no TRK rise and then a sampling\
            edge after CLRN falls"]]
    }
    set reasons {}
    set bp_low [lowest $time [dict get $data bp] [expr {$start + $clear_settle}] $sampling]
    if {$bp_low < $clear_open * $vddd} {
        lappend reasons "BP falls to [expr {round($bp_low * 1e3)}] mV in the clear,\
            [expr {round($clear_open * $vddd * 1e3)}] mV at least"
    }
    set in_high [peak $time [dict get $data in] $start $track]
    if {$in_high > $closed_fraction * $vddd} {
        lappend reasons "IN rises to [expr {round($in_high * 1e3)}] mV in the clear,\
            [expr {round($closed_fraction * $vddd * 1e3)}] mV at most"
    }
    # the sample after the clear
    set fall [first_in $bp_fall $sampling $end]
    set delay [expr {$fall eq "" ? "" : $fall - $sampling}]
    lassign $fall_window shortest longest
    if {$delay eq "" || !($delay >= $shortest && $delay <= $longest)} {
        lappend reasons "after the clear BP falls [ps $delay] ps after CLKI rises,\
            [ps $shortest] to [ps $longest] ps allowed"
    }
    set figures [format "bp_low_clear_mV=%d in_peak_clear_mV=%d bp_fall_after_clear_ps=%s" \
        [expr {round($bp_low * 1e3)}] [expr {round($in_high * 1e3)}] [ps $delay]]
    dict create figures $figures reasons $reasons
}
