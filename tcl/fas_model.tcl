# ==========================================================================
# fas_model.tcl : runs and measures the real-number model
# ==========================================================================

package require Tcl 8.6
package require fas_measure
package require fas_taps
package provide fas_model 1.0

namespace eval fas_model {
    namespace export names read_parameters write_parameters build run run_batch \
        read_record take figures output_bin tone_gain abtest_prediction

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable image build/model/fas_sampler.vvp
    variable sources {model/fas_sampler_tb.sv model/fas_sampler.sv rtl/fas_seq.sv}
    variable time_limit 1800

    # stimulus and records, as the whole-circuit benches take them
    variable passband 200.78125e6
    variable full_scale 0.2
    variable output_period 20e-9
    variable output_rate 50e6
    # the first output of a record: the reset release (20 ns) plus the start-up row's 200 ns
    variable record_start 220e-9
    # a test-mode record starts one set life and the TM synchroniser after the change
    variable mode_settle 60e-9
    # the A/B bench's mode changes and length
    variable to_a 1485e-9
    variable to_b 2825e-9
    variable abtest_stop 4200e-9
    # output times are printed to 1 ps
    variable time_tolerance 1.5e-12

    # [sign] digits [. digits] [e [sign] digits], as the model reads them
    variable number {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ---- parameter files ---------------------------------------------------------

# The model's parameter names, in the order of its file.
proc fas_model::names {} {
    set names {}
    foreach quantity {weight tau_ps instant_ps} {
        for {set unit 0} {$unit < 8} {incr unit} {lappend names unit${unit}_$quantity}
    }
    concat $names {offset_a_mv offset_b_mv ota_tau_ns ota_slew_v_per_ns ota_gain_error noise_uv}
}

# Parameter file as a dict name -> value, by the model's own rules.
proc fas_model::read_parameters {path} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        error "read_parameters: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set known [names]
    set values [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        set text [string trim [lindex [split $line #] 0]]
        if {$text eq ""} continue
        set cut [string first = $text]
        if {$cut < 1 || $cut == [string length $text] - 1} {
            error "read_parameters: $path line $line_number: not a 'name = value' line: $text"
        }
        set name [string trim [string range $text 0 $cut-1]]
        set value [string trim [string range $text $cut+1 end]]
        if {$name ni $known} {
            error "read_parameters: $path line $line_number: unknown parameter '$name'"
        }
        if {[dict exists $values $name]} {
            error "read_parameters: $path line $line_number: parameter '$name' given twice"
        }
        if {![regexp $number $value]} {
            error "read_parameters: $path line $line_number: parameter '$name' is not a number: '$value'"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $known {
        if {![dict exists $values $name]} {
            error "read_parameters: $path: parameter '$name' missing"
        }
    }
    return $values
}

# Writes a parameter file: a ruled banner of the file's name and a title, the
# lines of note as comments, then every parameter.
proc fas_model::write_parameters {path values title {note {}}} {
    set rule "# [string repeat = 74]"
    set text "$rule\n# [file tail $path] : $title\n$rule\n"
    foreach line $note {append text "# $line\n"}
    append text \n
    set known [names]
    foreach name [dict keys $values] {
        if {$name ni $known} {error "write_parameters: $name is not a model parameter"}
    }
    foreach name $known {
        if {![dict exists $values $name]} {error "write_parameters: no value of $name"}
        set value [dict get $values $name]
        fas_measure::require_numbers "write_parameters $name" [list $value]
        append text [format "%-20s = %.10g\n" $name $value]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ---- runs --------------------------------------------------------------------

# Compiles the model and its testbench once, again when a source is newer.
proc fas_model::build {} {
    variable root
    variable image
    variable sources
    set target [file join $root $image]
    set stale [expr {![file exists $target]}]
    foreach source $sources {
        if {!$stale && [file mtime [file join $root $source]] > [file mtime $target]} {
            set stale 1
        }
    }
    if {!$stale} {return $target}
    foreach tool {iverilog vvp timeout} {
        if {[auto_execok $tool] eq ""} {error "build: $tool not found"}
    }
    file mkdir [file dirname $target]
    # a parallel run may compile too, so each writes its own file and renames it
    set partial $target.[pid]
    set command [list iverilog -g2012 -s fas_sampler_tb -o $partial]
    foreach source $sources {lappend command [file join $root $source]}
    if {[catch {exec {*}$command 2>@1} message]} {
        file delete -force $partial
        error "build: the model does not compile\n$message"
    }
    if {![file exists $partial]} {error "build: iverilog wrote no $partial"}
    file rename -force $partial $target
    return $target
}

# vvp command of one run: options -frequency, -amplitude, -phase (deg),
# -stop, -schedule (normal or abtest), -to_a, -to_b; times in seconds.
proc fas_model::command {parameters record options} {
    variable passband
    variable full_scale
    variable to_a
    variable to_b
    variable time_limit
    set settings [dict create -frequency $passband -amplitude $full_scale -phase 0.0 \
        -stop "" -schedule normal -to_a $to_a -to_b $to_b]
    foreach {name value} $options {
        if {![dict exists $settings $name]} {
            error "run: unknown option $name (has [join [dict keys $settings] {, }])"
        }
        dict set settings $name $value
    }
    dict with settings {
        if {${-stop} eq ""} {error "run: no -stop time"}
        if {${-schedule} ni {normal abtest}} {
            error "run: schedule ${-schedule}, neither normal nor abtest"
        }
        fas_measure::require_numbers run [list ${-frequency} ${-amplitude} ${-phase} ${-stop} \
            ${-to_a} ${-to_b}]
        if {!(${-stop} > 0)} {error "run: no stop time"}
        set arguments [list +parameters=[file normalize $parameters] \
            +record=[file normalize $record] +schedule=${-schedule} \
            +frequency_hz=[format %.9g ${-frequency}] +amplitude_v=[format %.12g ${-amplitude}] \
            +phase_deg=[format %.12g ${-phase}] +stop_ns=[format %.3f [expr {${-stop} * 1e9}]] \
            +to_a_ns=[format %.3f [expr {${-to_a} * 1e9}]] \
            +to_b_ns=[format %.3f [expr {${-to_b} * 1e9}]]]
    }
    concat [list timeout $time_limit vvp -n [build]] $arguments
}

# Runs the model once with a parameter file and writes its record.
proc fas_model::run {parameters record args} {
    if {![file isfile $parameters]} {error "run: no parameter file $parameters"}
    file mkdir [file dirname $record]
    file delete -force $record
    set command [command $parameters $record $args]
    if {[catch {exec {*}$command 2>@1} message options]} {
        error "run: the model stopped ([lindex [dict get $options -errorcode] end]):\
            [string trim $message]"
    }
    if {![file exists $record]} {error "run: the model wrote no record $record"}
    return $record
}

# Runs {parameters record options} jobs, at most limit at a time; an error
# names every job that failed.
proc fas_model::run_batch {jobs {limit 2}} {
    variable batch
    set batch(waiting) $jobs
    set batch(running) 0
    set batch(failures) {}
    set batch(done) 0
    set records {}
    foreach job $jobs {
        lassign $job parameters record
        if {![file isfile $parameters]} {error "run_batch: no parameter file $parameters"}
        if {[file normalize $record] in $records} {error "run_batch: two jobs write $record"}
        lappend records [file normalize $record]
        file mkdir [file dirname $record]
        file delete -force $record
    }
    build
    start_jobs $limit
    while {$batch(running) > 0} {
        vwait [namespace current]::batch(done)
        start_jobs $limit
    }
    if {[llength $batch(failures)]} {
        error "run_batch: [llength $batch(failures)] of [llength $jobs] runs failed:\n[join $batch(failures) \n]"
    }
}

proc fas_model::start_jobs {limit} {
    variable batch
    while {$batch(running) < $limit && [llength $batch(waiting)]} {
        set batch(waiting) [lassign $batch(waiting) job]
        lassign $job parameters record options
        set channel [open |[concat [command $parameters $record $options] [list 2>@1]] r]
        fconfigure $channel -blocking 0
        set batch(output,$channel) ""
        fileevent $channel readable [list [namespace current]::job_output $channel $record]
        incr batch(running)
    }
}

proc fas_model::job_output {channel record} {
    variable batch
    append batch(output,$channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message] || ![file exists $record]} {
        lappend batch(failures) "$record: [string trim $batch(output,$channel)]"
    }
    unset batch(output,$channel)
    incr batch(running) -1
    incr batch(done)
}

# ---- records -----------------------------------------------------------------

# A record as a dict: times, sets and samples of the outputs, modes as a list
# of {time tm}, and stop, the time of its end line.
proc fas_model::read_record {path} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        error "read_record: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set times {}
    set sets {}
    set samples {}
    set modes {}
    set stop ""
    set line_number 0
    set previous -Inf
    foreach line $lines {
        incr line_number
        if {[string match #* $line]} continue
        if {$stop ne ""} {
            error "record refused: $path line $line_number follows the end line"
        }
        set fields [regexp -all -inline {\S+} $line]
        set keyword [lindex $fields 0]
        set time [lindex $fields 1]
        set valid [expr {[regexp $number $time]}]
        switch -- $keyword {
            out {
                set set [lindex $fields 2]
                set value [lindex $fields 3]
                set valid [expr {$valid && [llength $fields] == 4 && $set in {A B}
                    && [regexp $number $value]}]
            }
            mode {
                set valid [expr {$valid && [llength $fields] == 3
                    && [lindex $fields 2] in {00 01 10 11}}]
            }
            end {
                set valid [expr {$valid && [llength $fields] == 3
                    && [string is digit -strict [lindex $fields 2]]}]
            }
            default {set valid 0}
        }
        if {!$valid} {
            error "record refused: $path line $line_number is garbled: [string range $line 0 80]"
        }
        set time [expr {$time * 1e-9}]
        switch -- $keyword {
            out {
                if {!($time > $previous)} {
                    error "record refused: $path line $line_number: output times not increasing"
                }
                set previous $time
                lappend times $time
                lappend sets $set
                lappend samples [expr {double($value)}]
            }
            mode {lappend modes [list $time [lindex $fields 2]]}
            end {
                if {[lindex $fields 2] != [llength $times]} {
                    error "record refused: $path counts [lindex $fields 2] outputs and holds\
                        [llength $times]"
                }
                set stop $time
            }
        }
    }
    if {$stop eq ""} {
        error "record refused: $path has no end line, so its run stopped early"
    }
    if {[llength $modes] == 0 || [lindex $modes 0 0] != 0} {
        error "record refused: $path gives no mode at 0 ns"
    }
    dict create times $times sets $sets samples $samples modes $modes stop $stop
}

# Test mode on the TM pins at a time.
proc fas_model::mode_at {record time} {
    set mode ""
    foreach change [dict get $record modes] {
        lassign $change changed tm
        if {$changed > $time} break
        set mode $tm
    }
    return $mode
}

# count outputs from the first at or after start: dict times, sets, samples,
# mode. The record must hold them all under one mode, one output period apart
# in normal mode with alternating sets, two apart from one set in A or B alone.
proc fas_model::take {record count start} {
    variable output_period
    variable time_tolerance
    if {![string is integer -strict $count] || $count < 2} {
        error "take: count $count"
    }
    fas_measure::require_numbers take [list $start]
    set first [lsearch -sorted -increasing -real -bisect [dict get $record times] \
        [expr {$start - $time_tolerance}]]
    if {$first < 0 || [lindex [dict get $record times] $first] < $start - $time_tolerance} {
        incr first
    }
    set last [expr {$first + $count - 1}]
    if {$last >= [llength [dict get $record times]]} {
        set found [expr {max(0, [llength [dict get $record times]] - $first)}]
        error "record refused: $found outputs from [fas_measure::ns $start], $count asked"
    }
    set taken [dict create]
    foreach name {times sets samples} {
        dict set taken $name [lrange [dict get $record $name] $first $last]
    }
    set times [dict get $taken times]
    set sets [dict get $taken sets]
    set mode [mode_at $record [lindex $times 0]]
    if {[mode_at $record [lindex $times end]] ne $mode} {
        error "record refused: the mode changes inside the record from\
            [fas_measure::ns [lindex $times 0]]"
    }
    switch -- $mode {
        00 {set spacing 1}
        01 {set spacing 2; set alone A}
        10 {set spacing 2; set alone B}
        default {error "record refused: mode $mode gives no outputs"}
    }
    for {set index 1} {$index < $count} {incr index} {
        set gap [expr {[lindex $times $index] - [lindex $times $index-1]}]
        if {abs($gap - $spacing * $output_period) > $time_tolerance} {
            error "record refused: outputs at [fas_measure::ns [lindex $times $index-1]] and\
                [fas_measure::ns [lindex $times $index]] in mode $mode"
        }
        set set [lindex $sets $index]
        if {$spacing == 1 && $set eq [lindex $sets $index-1]} {
            error "record refused: set $set twice in a row at\
                [fas_measure::ns [lindex $times $index]] in normal mode"
        }
    }
    if {$spacing == 2 && [lsort -unique $sets] ne $alone} {
        error "record refused: mode $mode holds outputs of set [join [lsort -unique $sets] {, }]"
    }
    dict set taken mode $mode
    return $taken
}

# ---- measurements --------------------------------------------------------------

# Figures of a coherent record of 64 m outputs at the passband tone, whose low
# IF lies in bin m: gain_db, sndr_db, sfdr_db, spur_dbc at fo/2 - f and
# ab_suppr_db, the carrier over that spur.
proc fas_model::figures {samples amplitude {phase_deg 0.0}} {
    set count [llength $samples]
    if {$count < 64 || $count % 64} {
        error "figures: $count outputs, a multiple of 64 needed"
    }
    set signal [expr {$count / 64}]
    set bins [fas_measure::dft $samples]
    set gain [fas_measure::complex_gain $bins $signal $amplitude $phase_deg]
    set spur [fas_measure::spur_dbc $bins $signal [expr {$count / 2 - $signal}]]
    dict create gain_db [dict get $gain gain_db] sndr_db [fas_measure::sndr_db $bins $signal] \
        sfdr_db [fas_measure::sfdr_db $bins $signal] spur_dbc $spur ab_suppr_db [expr {-$spur}] \
        gain [list [dict get $gain re] [dict get $gain im]]
}

# Bin of the low IF that a tone lands in, in a coherent record of count outputs.
proc fas_model::output_bin {frequency {count 64}} {
    variable output_rate
    fas_measure::require_numbers output_bin [list $frequency $count]
    set resolution [expr {$output_rate / $count}]
    set bin [expr {round($frequency / $resolution)}]
    if {$frequency < 0 || abs($frequency - $bin * $resolution) > 1e-6 * $resolution} {
        error "output_bin: $frequency Hz is not a multiple of [expr {$resolution / 1e6}] MHz"
    }
    set bin [expr {$bin % $count}]
    expr {$bin > $count / 2 ? $count - $bin : $bin}
}

# Jobs that give a tone's gain from 64-output records. Bins 0 and 32 hold a
# real value, so they take a second phase and the record with no input.
proc fas_model::tone_jobs {parameters frequency folder} {
    variable full_scale
    variable record_start
    variable output_period
    set stop [expr {$record_start + 64 * $output_period}]
    set bin [output_bin $frequency]
    set name [file join $folder [format tone_%.5f [expr {$frequency / 1e6}]]]
    set jobs [list [list $parameters $name.txt [list -frequency $frequency -stop $stop]]]
    if {$bin == 0 || $bin == 32} {
        lappend jobs [list $parameters ${name}_90.txt \
                [list -frequency $frequency -stop $stop -phase 90.0]] \
            [list $parameters [file join $folder zero.txt] \
                [list -frequency 0.0 -amplitude 0.0 -stop $stop]]
    }
    return $jobs
}

# Gain of a tone from the records that tone_jobs names: dict magnitude, gain_db, bin.
proc fas_model::tone_gain_of {frequency folder} {
    variable full_scale
    variable record_start
    set bin [output_bin $frequency]
    set name [file join $folder [format tone_%.5f [expr {$frequency / 1e6}]]]
    set bins [fas_measure::dft [dict get [take [read_record $name.txt] 64 $record_start] samples]]
    if {$bin == 0 || $bin == 32} {
        set at0 [lindex $bins $bin 0]
        set at90 [lindex [fas_measure::dft [dict get [take [read_record ${name}_90.txt] 64 \
            $record_start] samples]] $bin 0]
        set zero [lindex [fas_measure::dft [dict get [take [read_record \
            [file join $folder zero.txt]] 64 $record_start] samples]] $bin 0]
        lassign [fas_taps::held_gain $zero $at0 $at90 $full_scale] real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
    } else {
        set magnitude [dict get [fas_measure::complex_gain $bins $bin $full_scale 0.0] magnitude]
    }
    if {$magnitude == 0} {error "tone_gain: no output at [expr {$frequency / 1e6}] MHz"}
    dict create magnitude $magnitude gain_db [expr {20 * log10($magnitude)}] bin $bin
}

# Gain of a full-scale tone, run in folder.
proc fas_model::tone_gain {parameters frequency folder} {
    file mkdir $folder
    run_batch [tone_jobs $parameters $frequency $folder]
    tone_gain_of $frequency $folder
}

# ---- tester procedure -----------------------------------------------------------

# The A/B bench's schedule on the model and the tester's prediction, as the
# transistor bench's post script does it: dict measured_dbc, predicted_dbc,
# offset_cycles, pred_err_db, gain_a, gain_b.
proc fas_model::abtest_prediction {record_path} {
    variable record_start
    variable mode_settle
    variable full_scale
    set record [read_record $record_path]
    set changes [lrange [dict get $record modes] 1 end]
    if {[llength $changes] != 2 || [lindex $changes 0 1] ne "01" || [lindex $changes 1 1] ne "10"} {
        error "record refused: $record_path: TM does not change to 01 and then to 10"
    }
    lassign [lmap change $changes {lindex $change 0}] to_a to_b

    # records: 64 normal outputs, then 32 of each set alone
    set normal [take $record 64 $record_start]
    set alone_a [take $record 32 [expr {$to_a + $mode_settle}]]
    set alone_b [take $record 32 [expr {$to_b + $mode_settle}]]
    if {[dict get $normal mode] ne "00" || [dict get $alone_a mode] ne "01"
            || [dict get $alone_b mode] ne "10"} {
        error "record refused: $record_path: the records are not normal, A alone and B alone"
    }

    # measured spur at fo/2 - f, bin 31
    set measured [fas_measure::spur_dbc [fas_measure::dft [dict get $normal samples]] 1 31]

    # predicted spur: GB turned back by the low IF's advance over the counted cycles
    foreach name {a b} {
        set gain [fas_measure::complex_gain [fas_measure::dft [dict get [set alone_$name] samples]] \
            1 $full_scale 0.0]
        set complex($name) [list [dict get $gain re] [dict get $gain im]]
    }
    set cycles [expr {round(([lindex [dict get $alone_b times] 0]
        - [lindex [dict get $alone_a times] 0]) / $fas_measure::period)}]
    set predicted [fas_measure::ab_spur_prediction $complex(a) $complex(b) \
        [expr {$cycles * $fas_measure::period}]]
    dict create measured_dbc $measured predicted_dbc $predicted offset_cycles $cycles \
        pred_err_db [fas_measure::prediction_error $predicted $measured] \
        gain_a $complex(a) gain_b $complex(b)
}
