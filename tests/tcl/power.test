# ==========================================================================
# power.test : average supply power and the power bench's post script
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Times from 0 to 100 ns in steps of 0.5 ns.
set grid {}
for {set index 0} {$index <= 200} {incr index} {lappend grid [expr {$index * 0.5e-9}]}

# A value at every time of grid.
proc constant {grid value} {
    lmap time $grid {set value}
}

# Square wave of period 10 ns on times: high from 0 to 5 ns of each period with
# 10 ps edges centred there, so that its mean over whole periods is high / 2.
proc square {times high} {
    set edge 10e-12
    lmap time $times {
        set phase [expr {fmod($time, 10e-9)}]
        if {$phase < $edge / 2} {
            expr {$high * (0.5 + $phase / $edge)}
        } elseif {$phase < 5e-9 - $edge / 2} {
            set high
        } elseif {$phase < 5e-9 + $edge / 2} {
            expr {$high * (0.5 - ($phase - 5e-9) / $edge)}
        } elseif {$phase < 10e-9 - $edge / 2} {
            expr {0.0}
        } else {
            expr {$high * (($phase - 10e-9) / $edge + 0.5)}
        }
    }
}

# Times of the square wave's corners and of a coarse grid, 0 to 100 ns.
proc square_times {} {
    set times {}
    for {set period 0} {$period < 10} {incr period} {
        set base [expr {$period * 10e-9}]
        foreach offset {0 5e-12 2.5e-9 4.995e-9 5.005e-9 7.5e-9 9.995e-9} {
            lappend times [expr {$base + $offset}]
        }
    }
    lappend times 100e-9
}

# ---- known answers ----------------------------------------------------------

test power-1.1 {a supply delivering a constant current: exactly V x I} -body {
    supply_power $grid [constant $grid 1.2] [constant $grid -2e-3] 20e-9 60e-9 supply
} -match within -result {2.4e-3 1e-15}

test power-1.2 {a sense source passing a constant current: exactly V x I} -body {
    supply_power $grid [constant $grid 1.2] [constant $grid 0.5e-3] 20e-9 60e-9 sense
} -match within -result {0.6e-3 1e-15}

test power-1.3 {a square wave over whole periods: half of V x I} -body {
    set times [square_times]
    supply_power $times [constant $times 1.2] [square $times -2e-3] 0 100e-9 supply
} -match within -result {1.2e-3 1e-12}

test power-1.4 {the square wave's high and low halves, the window's ends interpolated} -body {
    set times [square_times]
    set voltages [constant $times 1.2]
    set currents [square $times -2e-3]
    list [supply_power $times $voltages $currents 20.5e-9 24.5e-9 supply] \
        [supply_power $times $voltages $currents 12.5e-9 17.5e-9 supply]
} -match within -result {2.4e-3 1.2e-3 1e-12}

test power-1.5 {the voltage weighs each point: a supply ramping from 0 to 1.2 V} -body {
    supply_power $grid [lmap time $grid {expr {1.2 * $time / 100e-9}}] \
        [constant $grid -1e-3] 0 100e-9 supply
} -match within -result {0.6e-3 1e-15}

# ---- refusals -----------------------------------------------------------------------

test power-2.1 {a supply's current of the wrong sign is no small positive power} -body {
    supply_power $grid [constant $grid 1.2] [constant $grid 2e-3] 20e-9 60e-9 supply
} -returnCodes error -result {supply_power: -2.4 mW on average as a supply source: the current's sign or probe is wrong}

test power-2.2 {a sense source's current of the wrong sign} -body {
    supply_power $grid [constant $grid 1.2] [constant $grid -0.5e-3] 20e-9 60e-9 sense
} -returnCodes error -match glob -result {supply_power: -0.6 mW on average as a sense source*}

test power-2.3 {a supply with no current} -body {
    supply_power $grid [constant $grid 1.2] [constant $grid 0.0] 20e-9 60e-9 supply
} -returnCodes error -match glob -result {supply_power: 0 mW on average*}

test power-2.4 {a window past the record's end} -body {
    supply_power $grid [constant $grid 1.2] [constant $grid -1e-3] 20e-9 100.5e-9 supply
} -returnCodes error -result {supply_power: window 20.000 ns .. 100.500 ns outside the record 0.000 ns .. 100.000 ns}

test power-2.5 {a window before the record's start} -body {
    supply_power [lrange $grid 40 end] [constant [lrange $grid 40 end] 1.2] \
        [constant [lrange $grid 40 end] -1e-3] 10e-9 60e-9 supply
} -returnCodes error -match glob -result {supply_power: window 10.000 ns .. 60.000 ns outside the record 20.000 ns*}

test power-2.6 {time that steps back} -body {
    set times [lreplace $grid 50 51 [lindex $grid 51] [lindex $grid 50]]
    supply_power $times [constant $times 1.2] [constant $times -1e-3] 0 100e-9 supply
} -returnCodes error -result {supply_power: time 25.000 ns at point 51 does not follow 25.500 ns}

test power-2.7 {a repeated time} -body {
    set times [lreplace $grid 51 51 [lindex $grid 50]]
    supply_power $times [constant $times 1.2] [constant $times -1e-3] 0 100e-9 supply
} -returnCodes error -match glob -result {supply_power: time 25.000 ns at point 51 does not follow*}

test power-2.8 {columns of unequal length} -body {
    supply_power $grid [constant $grid 1.2] [constant [lrange $grid 1 end] -1e-3] 0 100e-9 supply
} -returnCodes error -result {supply_power: 201 times and 200 values}

test power-2.9 {a value that is not a number} -body {
    supply_power $grid [lreplace [constant $grid 1.2] 7 7 nan] [constant $grid -1e-3] \
        0 100e-9 supply
} -returnCodes error -match glob -result {supply_power: not a list of finite numbers*}

test power-2.10 {an unknown orientation} -body {
    supply_power $grid [constant $grid 1.2] [constant $grid -1e-3] 0 100e-9 load
} -returnCodes error -result {supply_power: orientation is supply or sense, not load}

# ---- the post script ------------------------------------------------------------------

# A power record of the sampler working for 15 frames from 40 ns, with the
# record faults of make_cases.tcl: VDDA delivers 1 mA and VDDD 0.5 mA, of which
# the sequencer takes 0.25 mA, at 1.2 V.
proc power_data {{faults {}}} {
    set data [cases::data [cases::signals 15 0 $faults]]
    set times [dict get $data time]
    set record [dict create time $times vdda [constant $times 1.2] \
        ivdda [constant $times -1e-3] vddd [constant $times 1.2] \
        ivddd [constant $times -0.5e-3] iseq [constant $times 0.25e-3]]
    dict for {name values} $data {
        if {$name ne "time"} {dict set record $name $values}
    }
    return $record
}

# Output of the post script on a record's wrdata text in a folder of its own,
# or its error: the exit status, then its lines.
proc post {text {log 1}} {
    set folder [makeDirectory power_post]
    set channel [open [file join $folder power.txt] w]
    puts -nonewline $channel $text
    close $channel
    if {$log} {
        set channel [open [file join $folder run.log] w]
        puts $channel [join {
            "Total iterations = 70000" "Transient timepoints = 20000"
            "ngspice_cpu_ticks 200000 500 100" "" "Circuit Inventory" ""
            "PSP103VA: 2745" "Vsource: 10" ""} \n]
        close $channel
    }
    set status [catch {
        exec env SIGNOFF_DIR=$folder SIGNOFF_VDDD=1.2 [info nameofexecutable] \
            [file join $::root benches power_post.tcl] 2>@1
    } output]
    removeDirectory power_post
    list $status $output
}

set power_text [cases::wrdata [power_data] single]

test power-3.1 {each supply, the sequencer and the total} -body {
    lassign [post $power_text] status output
    list $status {*}[regexp -all -inline -line {^\w+_mw = \S+$} $output]
} -result {0 {vdda_mw = 1.2000} {vddd_mw = 0.6000} {seq_mw = 0.3000} {total_mw = 1.8000}}

test power-3.2 {the cost lines follow} -body {
    lassign [post $power_text] status output
    regexp -all -inline -line {^(?:mos_count|newton_iterations) = \S+$} $output
} -result {{newton_iterations = 70000} {mos_count = 2745}}

test power-3.3 {a record that ends before the window} -body {
    set data [power_data]
    set cut [lsearch -sorted -real -bisect [dict get $data time] 600e-9]
    lassign [post [cases::wrdata [dict map {name values} $data {lrange $values 0 $cut}] \
        single]] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {supply_power: window 220.000 ns .. 620.000 ns outside the record 0.000 ns .. 599.990 ns}}

test power-3.4 {a record without the sequencer's current} -body {
    lassign [post [cases::wrdata [dict remove [power_data] iseq] single]] status output
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {wrdata: vector iseq not in *}}

test power-3.5 {a garbled record} -body {
    lassign [post [string map {" 1.2 " " 1.2.0 "} $power_text]] status output
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {wrdata: *not numeric*}}

test power-3.6 {a record whose units stop sampling} -body {
    lassign [post [cases::wrdata [power_data {{no_fall 3 10}}] single]] status output
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {record refused: bp3 falls 0 times*}}

test power-3.7 {a run without its cost lines} -body {
    lassign [post $power_text 0] status output
    list $status [string match {*run_cost: cannot read*} $output]
} -result {1 1}

cleanupTests
