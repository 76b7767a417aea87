# ==========================================================================
# udrv_selftest.tcl : known answers of the unit-driver checks
# ==========================================================================

namespace eval udrv_selftest {
    variable vddd 1.2
    variable ramp 40e-12
    # clean timing: CLKI rises at 0.2 ns + k T, falls 2.5 ns later
    variable clean {bp_fall 120e-12 in_after 300e-12 bp_rise 500e-12 late 0
        reopen {} extra_fall {} trk_late 0 smp_late 100e-12}
}

# Samples at times of a logic waveform with 50 % crossings at edges, starting low.
proc udrv_selftest::logic {times edges {bumps {}}} {
    variable vddd
    variable ramp
    set values {}
    foreach time $times {
        set level 0.0
        set high 0
        foreach edge $edges {
            if {$time < $edge - $ramp / 2} break
            set part [expr {min(1.0, ($time - $edge) / $ramp + 0.5)}]
            set level [expr {$high ? 1.0 - $part : $part}]
            set high [expr {!$high}]
        }
        set value [expr {$level * $vddd}]
        # bumps: {start width height}, flat tops
        foreach {start width height} $bumps {
            if {$time >= $start && $time <= $start + $width} {
                set value [expr {max($value, $height)}]
            }
        }
        lappend values $value
    }
    return $values
}

# Corners of every ramp and bump, the record's ends: the times of a record.
proc udrv_selftest::corners {edges bumps} {
    variable ramp
    set times {0.0 130e-9}
    foreach edge $edges {
        lappend times [expr {$edge - $ramp / 2}] [expr {$edge + $ramp / 2}]
    }
    foreach {start width height} $bumps {
        lappend times [expr {$start - 1e-12}] $start [expr {$start + $width}] \
            [expr {$start + $width + 1e-12}]
    }
    lsort -real -unique $times
}

# Record of three frames with the clean timing changed by faults.
proc udrv_selftest::record {faults} {
    variable clean
    set timing [dict merge $clean $faults]
    set period 5e-9
    set clki {}
    for {set k 0} {$k < 27} {incr k} {
        lappend clki [expr {0.2e-9 + $k * $period}] [expr {2.7e-9 + $k * $period}]
    }
    set trk {}
    set smp {}
    set bp {}
    set in {}
    set late [dict get $timing late]
    for {set frame 0} {$frame < 4} {incr frame} {
        set base [expr {$frame * 8 * $period}]
        set trk_rise [expr {$base + 2.7e-9 + [dict get $timing trk_late] + $late}]
        set smp_rise [expr {$base + 7.7e-9 + [dict get $timing smp_late] + $late}]
        set sample [expr {$base + 10.2e-9}]
        set bp_rise [expr {$trk_rise + [dict get $timing bp_rise]}]
        lappend trk $trk_rise
        if {$frame < 3} {
            set bp_fall [expr {$sample + [dict get $timing bp_fall]}]
            lappend trk [expr {$trk_rise + 10e-9}]
            lappend smp $smp_rise [expr {$smp_rise + 5e-9}]
            lappend bp $bp_rise $bp_fall
            lappend in [expr {$bp_rise + 0.2e-9}] [expr {$bp_fall + [dict get $timing in_after]}]
        } else {
            lappend bp $bp_rise
            lappend in [expr {$bp_rise + 0.2e-9}]
        }
    }
    set bp [lsort -real [concat $bp [dict get $timing extra_fall]]]
    set times [corners [concat $clki $trk $smp $bp $in] [dict get $timing reopen]]
    dict create time $times clki [logic $times $clki] trk [logic $times $trk] \
        smp [logic $times $smp] bp [logic $times $bp [dict get $timing reopen]] \
        in [logic $times $in]
}

# Judge a synthetic record as the bench is judged.
proc udrv_selftest::verdict {faults {record ""}} {
    variable vddd
    variable clean
    if {$record eq ""} {set record [record $faults]}
    udrv_check::judge $record $vddd [dict get $clean trk_late] [dict get $clean smp_late]
}

# Reasons of a check that every reason matches pattern, at least one: "" if so.
proc udrv_selftest::expect_fail {verdict pattern} {
    set reasons [dict get $verdict reasons]
    if {[llength $reasons] == 0} {return "accepted, '$pattern' expected"}
    foreach reason $reasons {
        if {![regexp -- $pattern $reason]} {
            return "reasons '[join $reasons {; }]', only '$pattern' expected"
        }
    }
    return ""
}

# Every test: a flat list of name, figures and reasons.
proc udrv_selftest::run {} {
    set results {}
    # clean record: exact figures
    set verdict [verdict {}]
    set expected "bp_fall_ps=120/120/120 in_after_bp_ps=300/300/300 bp_peak_closed_mV=0/0/0\
        bp_rise_ps=500/500/500/500"
    set reasons [dict get $verdict reasons]
    if {[dict get $verdict figures] ne $expected} {
        lappend reasons "figures '[dict get $verdict figures]', '$expected' expected"
    }
    lappend results clean [dict get $verdict figures] $reasons
    # one fault each, caught by the right check
    foreach {name faults pattern} {
        late_fall      {bp_fall 300e-12}              {BP falls 300 ps after CLKI}
        early_fall     {bp_fall -60e-12}              {BP falls -60 ps after CLKI}
        reopen         {reopen {15e-9 0.3e-9 0.3}}    {frame 1: BP reopens .* at 14.999 ns}
        reopen_early   {reopen {10.5e-9 0.1e-9 0.3}}  {frame 1: BP reopens .* at 10.499 ns}
        second_fall    {extra_fall {12.6e-9 12.8e-9}} {frame 1: BP falls 2 times}
        in_early       {in_after 100e-12}             {IN falls 100 ps after BP}
        in_late        {in_after 600e-12}             {IN falls 600 ps after BP}
        in_before_bp   {in_after -200e-12}            {IN falls - ps after BP}
        rise_early     {bp_rise 200e-12}              {BP rises 200 ps after TRK}
        rise_late      {bp_rise 1.0e-9}               {BP rises 1000 ps after TRK}
        bench_late     {late 300e-12}                 {bench: TRK edge}
        swapped_order  {trk_late 100e-12 smp_late 0}  {bench: TRK edge}
    } {
        if {$name in {second_fall bench_late swapped_order}} {
            # a second fall also fails the closed check of its frame; a late bench
            # also moves SMP: only the named check's reason is matched
            set verdict [verdict $faults]
            set hits [lmap reason [dict get $verdict reasons] {
                if {[regexp -- $pattern $reason]} {set reason} else continue
            }]
            set reasons [expr {[llength $hits] ? {} : [list "no '$pattern' in\
                '[join [dict get $verdict reasons] {; }]'"]}]
        } else {
            set message [expect_fail [verdict $faults] $pattern]
            set reasons [expr {$message eq "" ? {} : [list $message]}]
        }
        lappend results $name "" $reasons
    }
    # a missing vector and a garbled record are errors
    set record [record {}]
    dict unset record in
    lappend results missing_vector "" [expr {[catch {verdict {} $record}] ? {}
        : [list "a record without IN was judged"]}]
    set path [file join [own_spice::scratch udrv/selftest] garbled.txt]
    set channel [open $path w]
    puts $channel "time clki trk smp bp in\n0 0 0 0 0 0\n1e-12 0 0 x 0 0"
    close $channel
    lappend results garbled_record "" [expr {[catch {fas_measure::read_wrdata $path \
        $udrv_check::vectors}] ? {} : [list "a garbled record was read"]}]
    return $results
}

# Record of the clear bench: the clean record with CLRN low from 52.7 to 87.7 ns and
# BP raised 0.3 ns into it until the third sample, each fault changing one thing.
proc udrv_selftest::clear_record {faults} {
    variable vddd
    variable clean
    set timing [dict merge [list bp_up 1 in_bump {} bp_fall [dict get $clean bp_fall] glitch {}] \
        $faults]
    # CLKI, TRK and SMP from the clean record; BP's and IN's edges as it builds
    # them from the clean timing, the third sample's BP fall from bp_fall
    set record [record {}]
    set bp {}
    set in {}
    for {set frame 0} {$frame < 4} {incr frame} {
        set base [expr {$frame * 40e-9}]
        set bp_rise [expr {$base + 2.7e-9 + [dict get $clean bp_rise]}]
        if {!($frame == 2 && [dict get $timing bp_up])} {lappend bp $bp_rise}
        lappend in [expr {$bp_rise + 0.2e-9}]
        if {$frame < 3} {
            set late [dict get [expr {$frame == 2 ? $timing : $clean}] bp_fall]
            set bp_fall [expr {$base + 10.2e-9 + $late}]
            lappend bp $bp_fall
            lappend in [expr {$bp_fall + [dict get $clean in_after]}]
        }
        if {$frame == 1 && [dict get $timing bp_up]} {lappend bp 53.0e-9}
    }
    set bp [lsort -real [concat $bp [dict get $timing glitch]]]
    set clrn {52.7e-9 87.7e-9}
    set times [lsort -real -unique [concat [dict get $record time] \
        [corners [concat $bp $in $clrn] [dict get $timing in_bump]]]]
    set end [lindex [dict get $record time] end]
    set times [lmap t $times {expr {$t >= 0 && $t <= $end ? $t : [continue]}}]
    set result [dict create time $times]
    foreach name {clki trk smp} {
        dict set result $name [lmap t $times {
            ::fas_measure::value_at [dict get $record time] [dict get $record $name] $t
        }]
    }
    # CLRN starts high
    dict set result clrn [lmap value [logic $times $clrn] {expr {$vddd - $value}}]
    dict set result bp [logic $times $bp]
    dict set result in [logic $times $in [dict get $timing in_bump]]
    return $result
}

# Known answers of the clear check: a flat list of name, figures and reasons.
proc udrv_selftest::clear_run {} {
    variable vddd
    set results {}
    set verdict [udrv_check::clear_judge [clear_record {}] $vddd]
    set expected "bp_low_clear_mV=1200 in_peak_clear_mV=0 bp_fall_after_clear_ps=120"
    set reasons [dict get $verdict reasons]
    if {[dict get $verdict figures] ne $expected} {
        lappend reasons "figures '[dict get $verdict figures]', '$expected' expected"
    }
    lappend results clear_clean [dict get $verdict figures] $reasons
    foreach {name faults pattern} {
        clear_bp_low   {bp_up 0}                      {BP falls to 0 mV in the clear}
        clear_in_opens {in_bump {60e-9 1e-9 0.6}}     {IN rises to 600 mV in the clear}
        clear_late     {bp_fall 300e-12}              {after the clear BP falls 300 ps}
        clear_glitch   {glitch {87.8e-9 88.3e-9}}     {BP falls to 0 mV in the clear}
    } {
        set message [expect_fail [udrv_check::clear_judge [clear_record $faults] $vddd] $pattern]
        lappend results $name "" [expr {$message eq "" ? {} : [list $message]}]
    }
    set record [clear_record {}]
    dict unset record clrn
    lappend results clear_missing_vector "" [expr {[catch {udrv_check::clear_judge $record $vddd}]
        ? {} : [list "a record without CLRN was judged"]}]
    return $results
}
