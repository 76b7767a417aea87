# ==========================================================================
# make_cases.tcl : writes the synthetic wrdata files of the tests
# ==========================================================================
# This script generated the wrdata_*.txt and record_*.txt files beside it:
#   tclsh tests/cases/make_cases.tcl
# The tests also source it to build longer records in a temporary folder.
# Records follow the frame of the sampler: A0 samples at the frame start,
# unit k falls 0.1 ns after k x 5 ns and tracks 7.1 ns before, xa is high
# from 17.7 to 32.7 ns, xb from 37.7 to 52.7 ns, vld from 27.7 to 32.7 and
# 47.7 to 52.7 ns, and vout holds each set's sample from 2 ns after its
# transfer starts until it ends. RST_N rises at 20 ns. The next stage opens
# CONN 10 ps after the rising CLK edge in vld and closes HOLD 0.5 ns later;
# HOLD opens 1 ps after the CLK fall and CONN closes 100 ps after it. vout
# reads 10 mV above the held sample, so a value taken at the CLK edge or
# after the reset is told from the held one. Times are in integer picoseconds.

namespace eval cases {
    variable vddd 1.2
    # logic edges: the whole ramp, in ps
    variable edge 50
    variable frame 40000
    variable period 5000
    variable names {vout vheld conn hold rstn clk vld xa xb bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7}
    # next stage, in ps from the rising CLK edge; its controls swing 0 to 1 V in 20 ps
    variable connect_open 10
    variable hold_delay 500
    variable hold_open 2501
    variable connect_close 2600
    variable switch_edge 20
    # vout above the held value
    variable edge_offset 0.01
}

# Breakpoints {time value} of a logic signal high over sorted {rise fall} intervals.
proc cases::logic {intervals {high ""} {ramp ""}} {
    variable vddd
    variable edge
    if {$high eq ""} {set high $vddd}
    if {$ramp ne ""} {set edge $ramp}
    set points {}
    foreach interval $intervals {
        lassign $interval rise fall
        lappend points [list [expr {$rise - $edge / 2}] 0.0] \
            [list [expr {$rise + $edge / 2}] $high] \
            [list [expr {$fall - $edge / 2}] $high] \
            [list [expr {$fall + $edge / 2}] 0.0]
    }
    return $points
}

# Values of a breakpoint list on a sorted time grid, held outside its span.
proc cases::sample {points grid} {
    set last [expr {[llength $points] - 1}]
    set index 0
    lassign [lindex $points 0] t1 v1
    lassign [lindex $points [expr {min(1, $last)}]] t2 v2
    lmap time $grid {
        while {$time > $t2 && $index < $last - 1} {
            incr index
            set t1 $t2
            set v1 $v2
            lassign [lindex $points $index+1] t2 v2
        }
        if {$time <= $t1} {
            set v1
        } elseif {$time >= $t2} {
            set v2
        } else {
            expr {$v1 + ($v2 - $v1) * ($time - $t1) / double($t2 - $t1)}
        }
    }
}

# Sample value m of the default record: 0.2 V at bin 1 of 64, set A 0.1 % high, B 0.1 % low.
proc cases::default_value {m} {
    set gain [expr {$m % 2 ? 0.999 : 1.001}]
    expr {$gain * 0.2 * cos(2 * acos(-1) * $m / 64.0)}
}

# Signals of a record: dict name to breakpoints; faults change single units
# or the next stage in one frame. Faults: {double_fall unit frame},
# {short_track unit frame ps}, {late_fall unit frame ps}, {no_fall unit frame},
# {vld_glitch frame}, {connect_late frame ps} (CONN opens late by ps),
# {hold_after frame ps} (HOLD closes ps after CONN opens), {no_hold frame},
# {reset_start} (units first fall in frame 0, unit 0 in frame 1, and vld
# starts with set B of frame 0, as after a reset release).
proc cases::signals {frames first_vld faults {value cases::default_value}} {
    variable frame
    variable period
    variable vddd
    variable connect_open
    variable hold_delay
    variable hold_open
    variable connect_close
    variable switch_edge
    variable edge_offset
    # frame 0 starts at 40 ns, after one frame of history
    set origin $frame
    set end [expr {$origin + $frames * $frame + 15000}]
    # clock
    set clock {}
    for {set rise 0} {$rise < $end} {incr rise $period} {
        lappend clock [list $rise [expr {$rise + $period / 2}]]
    }
    dict set signals clk [logic $clock]
    # unit gates
    set after_reset [expr {[lsearch -exact -index 0 $faults reset_start] >= 0}]
    foreach unit {0 1 2 3 4 5 6 7} {
        set intervals {}
        set start_frame [expr {$after_reset ? ($unit == 0) : -1}]
        for {set n $start_frame} {$n <= $frames} {incr n} {
            set fall [expr {$origin + $n * $frame + $unit * $period + 100}]
            set rise [expr {$fall - 7100}]
            set reopen {}
            foreach fault $faults {
                lassign $fault kind fault_unit fault_frame amount
                if {$fault_unit != $unit || $fault_frame != $n} continue
                switch $kind {
                    double_fall {set reopen [list [expr {$fall + 200}] [expr {$fall + 2500}]]}
                    short_track {set rise [expr {$fall - $amount}]}
                    late_fall {
                        incr rise $amount
                        incr fall $amount
                    }
                    no_fall {set fall ""}
                }
            }
            if {[llength $intervals] && [lindex $intervals end 1] eq ""} {
                lset intervals end 1 $fall
            } else {
                lappend intervals [list $rise $fall]
            }
            if {[llength $reopen]} {lappend intervals $reopen}
        }
        dict set signals bp$unit [logic $intervals]
    }
    # sequencer outputs, 0.2 ns after the falling clock edge
    set xa {}
    set xb {}
    set vld {}
    set vout {{0 0.0}}
    set vheld {{0 0.0}}
    set open_windows {}
    set hold_windows {}
    for {set n -1} {$n < $frames} {incr n} {
        set base [expr {$origin + $n * $frame}]
        lappend xa [list [expr {$base + 17700}] [expr {$base + 32700}]]
        lappend xb [list [expr {$base + 37700}] [expr {$base + 52700}]]
        if {$n >= $first_vld} {
            if {!$after_reset || $n > 0} {
                lappend vld [list [expr {$base + 27700}] [expr {$base + 32700}]]
            }
            lappend vld [list [expr {$base + 47700}] [expr {$base + 52700}]]
        }
        # next stage: late CONN, early HOLD or none in a faulty frame
        set late 0
        set hold_after $hold_delay
        set hold 1
        foreach fault $faults {
            lassign $fault kind fault_frame amount
            if {$fault_frame != $n} continue
            switch $kind {
                connect_late {set late $amount}
                hold_after {set hold_after $amount}
                no_hold {set hold 0}
            }
        }
        foreach start {17700 37700} offset {0 1} {
            set held [$value [expr {2 * ($n - $first_vld) + $offset}]]
            set shown [expr {$held + $edge_offset}]
            set edge [expr {$base + $start + 12300}]
            set open [expr {$edge + $connect_open + $late}]
            set close [expr {$edge + $connect_close}]
            set reset [expr {$open + $hold_after}]
            lappend vout [list [expr {$base + $start}] 0.0] \
                [list [expr {$base + $start + 2000}] $shown] \
                [list [expr {$base + $start + 15000}] $shown] \
                [list [expr {$base + $start + 15500}] 0.0]
            if {$n < $first_vld} {
                lappend vheld {*}[lrange $vout end-3 end]
                continue
            }
            lappend open_windows [list $open $close]
            lappend vheld [list [expr {$base + $start}] 0.0] \
                [list [expr {$base + $start + 2000}] $shown] \
                [list [expr {$open - 5}] $shown] [list [expr {$open + 5}] $held]
            if {$hold} {
                lappend hold_windows [list $reset [expr {$edge + $hold_open}]]
                lappend vheld [list [expr {$reset - 10}] $held] [list [expr {$reset + 10}] 0.0] \
                    [list [expr {$close - 10}] 0.0]
            } else {
                lappend vheld [list [expr {$close - 10}] $held]
            }
            lappend vheld [list [expr {$close + 10}] $shown] \
                [list [expr {$base + $start + 15000}] $shown] \
                [list [expr {$base + $start + 15500}] 0.0]
        }
        foreach fault $faults {
            lassign $fault kind fault_frame
            if {$kind eq "vld_glitch" && $fault_frame == $n} {
                lappend vld [list [expr {$base + 34000}] [expr {$base + 34500}]]
            }
        }
    }
    # CONN is on between the open windows
    set connected {}
    set from -1000
    foreach window $open_windows {
        lappend connected [list $from [lindex $window 0]]
        set from [lindex $window 1]
    }
    lappend connected [list $from [expr {$end + 1000}]]
    dict set signals conn [logic $connected 1.0 $switch_edge]
    dict set signals hold [logic $hold_windows 1.0 $switch_edge]
    # a HOLD that closes before CONN opens puts the reset ahead of the opening
    dict set signals vheld [lsort -integer -index 0 $vheld]
    dict set signals rstn [list {0 0.0} {19975 0.0} [list 20025 $vddd]]
    dict set signals xa [logic $xa]
    dict set signals xb [logic $xb]
    dict set signals vld [logic [lsort -integer -index 0 $vld]]
    dict set signals vout $vout
    dict set signals end $end
    return $signals
}

# Data as read_wrdata returns it, on the signals' breakpoints plus a grid step in ps.
proc cases::data {signals {step 0}} {
    variable names
    set end [dict get $signals end]
    set grid {}
    foreach name $names {
        foreach point [dict get $signals $name] {lappend grid [lindex $point 0]}
    }
    if {$step > 0} {
        for {set time 0} {$time <= $end} {incr time $step} {lappend grid $time}
    }
    set grid [lmap time [lsort -integer -unique $grid] {
        if {$time < 0 || $time > $end} continue
        set time
    }]
    set data [dict create time [lmap time $grid {expr {$time * 1e-12}}]]
    foreach name $names {
        dict set data $name [sample [dict get $signals $name] $grid]
    }
    return $data
}

# Text of a wrdata file of data with a header of names: layout single
# (wr_singlescale) or paired (the scale before each vector, as by default).
proc cases::wrdata {data layout} {
    set names [lrange [dict keys $data] 1 end]
    set header [if {$layout eq "single"} {concat time $names} else {
        concat {*}[lmap name $names {list time $name}]
    }]
    set text [join $header " "]\n
    set index 0
    foreach time [dict get $data time] {
        set seconds [format %.10g $time]
        set row [if {$layout eq "single"} {set seconds} else {list}]
        foreach name $names {
            if {$layout eq "paired"} {append row " " $seconds}
            append row " " [format %.7g [lindex [dict get $data $name] $index]]
        }
        append text $row\n
        incr index
    }
    return $text
}

# Write text to a file.
proc cases::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write every committed case into folder.
proc cases::write_all {folder} {
    # small files for the reader
    set body ""
    set paired "time vout time clk\n"
    foreach row {{0 0.0 0.0} {1e-9 0.5 1.2} {2e-9 1.0 0.0}} {
        lassign $row time vout clk
        append body [format " %.8e  %.8e  %.8e\n" $time $vout $clk]
        append paired [format " %.8e  %.8e  %.8e  %.8e\n" $time $vout $time $clk]
    }
    set single "time vout clk\n$body"
    set cases [dict create \
        single $single \
        paired $paired \
        ragged [string map {" 1.20000000e+00\n" "\n"} $single] \
        text [string map {5.00000000e-01 5.0000O000e-01} $single] \
        backwards [string map {2.00000000e-09 0.50000000e-09} $single] \
        scales [string map {"1.00000000e+00  2.0" "1.00000000e+00  3.0"} $paired] \
        header "time vout clk vout\n$body" \
        repeated [string map {"+00\n 2.0" "+00\n 1.00000000e-09  6.00000000e-01  1.10000000e+00\n 2.0"} \
            $single]]
    dict for {name text} $cases {
        write [file join $folder wrdata_$name.txt] $text
    }
    # whole-circuit records, 5 frames, vld from the first
    set faults {good {} double_fall {{double_fall 5 2}} short_track {{short_track 2 2 3000}}}
    dict for {name fault} $faults {
        write [file join $folder record_$name.txt] [wrdata [data [signals 5 0 $fault]] single]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cases::write_all [file dirname [file normalize [info script]]]
}
