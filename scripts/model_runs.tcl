# ==========================================================================
# model_runs.tcl : long records on the model, recorded in runs/
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require fas_model

set usage [join {
    "usage: tclsh scripts/model_runs.tcl rejection|linearity|spectrum ?-noise keep|off? ?PARAMETERS?"
    "       tclsh scripts/model_runs.tcl abtest ?-noise keep|off? ?PARAMETERS ...?"} \n]
set name [lindex $argv 0]
set files [lrange $argv 1 end]
set noise [dict get {rejection off linearity keep spectrum keep abtest off} \
    [expr {$name in {rejection linearity spectrum abtest} ? $name : "abtest"}]]
set run_name model_$name
if {[lindex $files 0] eq "-noise"} {
    set choice [lindex $files 1]
    if {$choice ni {keep off}} {
        puts stderr $usage
        exit 2
    }
    if {$choice ne $noise} {append run_name [expr {$choice eq "keep" ? "_noise" : "_quiet"}]}
    set noise $choice
    set files [lrange $files 2 end]
}
if {$name ni {rejection linearity spectrum abtest}
        || ($name ne "abtest" && [llength $files] > 1)} {
    puts stderr $usage
    exit 2
}
set block_runs [lmap seed {1 2 3 4 5 6 7 8} {format runs/model_params_tt_s%d.txt $seed}]
if {[llength $files] == 0} {
    set files [expr {$name eq "abtest" ? $block_runs : [lrange $block_runs 0 0]}]
    foreach path $files {
        if {![file isfile $path]} {
            puts stderr "model_runs: no $path; make model-params records the block runs' parameters"
            exit 1
        }
    }
}
set folder [file join build model $name]
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]

set passband $fas_model::passband
set full_scale $fas_model::full_scale
set start $fas_model::record_start
set period $fas_model::output_period

# record lines, written whatever happens
set notes {}
proc note {text} {
    lappend ::notes $text
    puts $text
}

# One row of a table: values in their formats.
proc table_line {values formats} {
    join [lmap value $values format $formats {format $format $value}] " "
}

# ==========================================================================
# rejection against input frequency
# ==========================================================================
# Coherent 64-output records on the 0.78125 MHz grid inside 190 to 310 MHz,
# which holds the zeros at 250 and 300 MHz and the tones that fold onto the
# low IF. The rejection is the passband gain over the gain at f.
proc rejection {parameters} {
    global folder jobs passband
    set frequencies {}
    for {set step 244} {$step <= 396} {incr step} {
        lappend frequencies [expr {$step * 0.78125e6}]
    }
    set all {}
    foreach frequency $frequencies {
        foreach job [fas_model::tone_jobs $parameters $frequency $folder] {
            if {[lindex $job 1] ni [lmap known $all {lindex $known 1}]} {lappend all $job}
        }
    }
    note "[llength $frequencies] tones from 190.625 to 309.375 MHz, [llength $all] runs"
    fas_model::run_batch $all $jobs

    set reference [dict get [fas_model::tone_gain_of $passband $folder] gain_db]
    set rows {}
    foreach frequency $frequencies {
        set gain [fas_model::tone_gain_of $frequency $folder]
        lappend rows [table_line [list [expr {$frequency / 1e6}] [dict get $gain gain_db] \
            [expr {$reference - [dict get $gain gain_db]}] [dict get $gain bin]] \
            {%.5f %.4f %.4f %d}]
        dict set found [format %.5f [expr {$frequency / 1e6}]] \
            [expr {$reference - [dict get $gain gain_db]}]
    }
    note "passband gain at 200.78125 MHz: [format %.4f $reference] dB"
    foreach tone {199.21875 249.21875 250.00000 250.78125 299.21875 300.00000 300.78125} {
        note "rejection at $tone MHz: [format %.3f [dict get $found $tone]] dB"
    }
    if {[dict get $found 250.00000] > 150 || [dict get $found 300.00000] > 150} {
        note "The units of this file are equal, so the zeros at 250 and 300 MHz are exact and\
            their figures are the model's numerical floor."
    }
    list "frequency_mhz gain_db rejection_db output_bin" $rows
}

# ==========================================================================
# SNDR and SFDR against input amplitude
# ==========================================================================
# 0 dBFS is 0.4 Vpp differential; 1 dB steps from -40 dBFS.
proc linearity {parameters} {
    global folder jobs passband full_scale start period
    set levels {}
    for {set level -40} {$level <= 0} {incr level} {lappend levels $level}
    set all {}
    foreach level $levels {
        set amplitude [expr {$full_scale * 10 ** ($level / 20.0)}]
        lappend all [list $parameters [file join $folder level_$level.txt] \
            [list -frequency $passband -amplitude $amplitude -stop [expr {$start + 64 * $period}]]]
    }
    note "[llength $levels] amplitudes from -40 to 0 dBFS at 200.78125 MHz, 64 outputs each"
    if {[dict get [fas_model::read_parameters $parameters] noise_uv] == 0} {
        note "noise_uv is 0 in this file, so SNDR is the distortion alone."
    }
    fas_model::run_batch $all $jobs

    set rows {}
    foreach level $levels {
        set amplitude [expr {$full_scale * 10 ** ($level / 20.0)}]
        set samples [dict get [fas_model::take [fas_model::read_record \
            [file join $folder level_$level.txt]] 64 $start] samples]
        set figures [fas_model::figures $samples $amplitude]
        set third [fas_measure::spur_dbc [fas_measure::dft $samples] 1 3]
        lappend rows [table_line [list $level $amplitude [dict get $figures gain_db] \
            [dict get $figures sndr_db] [dict get $figures sfdr_db] $third] \
            {%d %.6g %.4f %.3f %.3f %.3f}]
        if {$level in {-40 -20 -6 0}} {
            note "at $level dBFS: SNDR [format %.3f [dict get $figures sndr_db]] dB, SFDR\
                [format %.3f [dict get $figures sfdr_db]] dB, bin 3 (the third harmonic's)\
                [format %.3f $third] dBc"
        }
    }
    list "amplitude_dbfs amplitude_v gain_db sndr_db sfdr_db bin3_dbc" $rows
}

# ==========================================================================
# output spectrum
# ==========================================================================
# 1024 outputs of a full-scale 200.78125 MHz tone: the low IF in bin 16,
# the A/B spur in bin 496.
proc spectrum {parameters} {
    global folder passband full_scale start period
    set record [file join $folder spectrum.txt]
    file mkdir $folder
    note "1024 outputs of a full-scale tone at 200.78125 MHz from 220 ns"
    fas_model::run $parameters $record -frequency $passband -stop [expr {$start + 1024 * $period}]
    set samples [dict get [fas_model::take [fas_model::read_record $record] 1024 $start] samples]
    set bins [fas_measure::dft $samples]
    set figures [fas_model::figures $samples $full_scale]
    set carrier [fas_measure::magnitude [lindex $bins 16]]
    set rows {}
    set bin 0
    foreach value $bins {
        set size [fas_measure::magnitude $value]
        # an empty bin prints at -300 dBc, far under every figure
        set level [expr {$size > 0 ? max(-300.0, 20 * log10($size / $carrier)) : -300.0}]
        lappend rows [table_line [list $bin [expr {$bin * 50.0 / 1024}] $level] {%d %.6f %.3f}]
        incr bin
    }
    note "gain [format %.4f [dict get $figures gain_db]] dB, SNDR [format %.3f \
        [dict get $figures sndr_db]] dB, SFDR [format %.3f [dict get $figures sfdr_db]] dB"
    note "A/B spur at 24.21875 MHz (bin 496) [format %.3f [dict get $figures spur_dbc]] dBc,\
        bin 48 (the third harmonic's) [format %.3f [fas_measure::spur_dbc $bins 16 48]] dBc,\
        bin 512 (fo/2, where a difference of the sets' offsets lands)\
        [format %.3f [fas_measure::spur_dbc $bins 16 512]] dBc"
    list "bin frequency_mhz level_dbc" $rows
}

# ==========================================================================
# tester procedure
# ==========================================================================
# The A/B bench's schedule on each parameter file, then on 100 parameter sets
# drawn from the spread of those files (per parameter their mean and standard
# deviation), with the model's own normal-mode spur as the reference.
proc gaussian {} {
    expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1) * rand())}
}

proc abtest {files} {
    global folder jobs
    file mkdir $folder
    set names [fas_model::names]
    set given [lmap path $files {fas_model::read_parameters $path}]
    if {[llength $given] < 2} {error "abtest: a spread needs at least two parameter files"}

    # spread of the given files
    foreach name $names {
        set values [lmap set $given {dict get $set $name}]
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        set deviation [expr {sqrt([tcl::mathop::+ {*}[lmap value $values {
            expr {($value - $mean) ** 2}}]] / ([llength $values] - 1))}]
        set spread($name) [list $mean $deviation]
    }
    note "spread of the [llength $files] files (mean, standard deviation):"
    foreach name $names {
        note [format "  %-20s %.6g %.4g" $name {*}$spread($name)]
    }

    # drawn sets
    expr {srand(20261221)}
    set drawn {}
    for {set index 1} {$index <= 100} {incr index} {
        set values [dict create]
        foreach name $names {
            lassign $spread($name) mean deviation
            dict set values $name [expr {$mean + $deviation * [gaussian]}]
        }
        lappend drawn [fas_model::write_parameters [file join $folder drawn_$index.txt] $values \
            "parameters drawn for the tester procedure" [list \
            "Generated by scripts/model_runs.tcl abtest from the spread of its files."]]
    }

    set sources [concat $files $drawn]
    set all {}
    set index 0
    foreach path $sources {
        lappend all [list $path [file join $folder abtest_[incr index].txt] \
            [list -schedule abtest -stop $fas_model::abtest_stop]]
    }
    note "[llength $sources] runs of the A/B schedule: normal from 0, TM = 01 at\
        [expr {$fas_model::to_a * 1e9}] ns, TM = 10 at [expr {$fas_model::to_b * 1e9}] ns;\
        sets 1 to [llength $files] are the files in the order given, the others drawn"
    fas_model::run_batch $all $jobs

    set rows {}
    set misses {}
    set counted 0
    set worst 0.0
    set worst_set ""
    set index 0
    foreach path $sources {
        incr index
        set result [fas_model::abtest_prediction [file join $folder abtest_$index.txt]]
        dict with result {}
        set counts [expr {$measured_dbc >= -80}]
        incr counted $counts
        set label [expr {$index <= [llength $files] ? [file tail $path] : "drawn_[expr {$index - [llength $files]}]"}]
        lappend rows [table_line [list $index $measured_dbc $predicted_dbc $pred_err_db $counts] \
            {%d %.4f %.4f %.3e %d}]
        if {$pred_err_db > $worst} {
            set worst $pred_err_db
            set worst_set $label
        }
        if {$pred_err_db > 3} {
            lappend misses $label
            note "MISS $label: measured [format %.3f $measured_dbc] dBc, predicted\
                [format %.3f $predicted_dbc] dBc, error [format %.3f $pred_err_db] dB"
        }
        if {$index <= [llength $files]} {
            note "$label: measured [format %.3f $measured_dbc] dBc, predicted\
                [format %.3f $predicted_dbc] dBc, error [format %.2e $pred_err_db] dB,\
                $offset_cycles cycles"
        }
    }
    set measured [lmap row $rows {lindex $row 1}]
    note "measured spurs [format %.3f [tcl::mathfunc::min {*}$measured]] to\
        [format %.3f [tcl::mathfunc::max {*}$measured]] dBc, $counted of [llength $rows]\
        above -80 dBc"
    note "sets = [llength $rows], misses = [llength $misses]\
        ([expr {[llength $misses] ? [join $misses {, }] : "none"}]),\
        worst_error_db = [format %.3e $worst] ($worst_set)"
    set ::status [expr {[llength $misses] > 0}]
    list "set measured_dbc predicted_dbc error_db above_80_dbc" $rows
}

# ==========================================================================
# run and record
# ==========================================================================
set started [clock seconds]
# Only the model's sources and the parameter files count: a record that an
# earlier run left in runs/ changes nothing that this run reads.
set commit [string trim [exec git rev-parse --short HEAD]]
set sources [concat {model rtl tcl scripts Makefile} $files]
if {[string trim [exec git status --porcelain --untracked-files=no -- {*}$sources]] ne ""} {
    append commit " with uncommitted changes"
}
set status 0
set table ""
set failed [catch {
    # the noise off in copies of the files
    set used $files
    if {$noise eq "off"} {
        file mkdir $folder
        set used [lmap path $files {
            set values [dict merge [fas_model::read_parameters $path] {noise_uv 0}]
            fas_model::write_parameters [file join $folder quiet_[file tail $path]] $values \
                "model parameters with the noise off" \
                [list "Generated by scripts/model_runs.tcl: $path with noise_uv 0."]
        }]
        note "noise_uv set to 0 in copies of the files"
    }
    if {$name eq "abtest"} {
        set table [abtest $used]
    } else {
        set table [$name [lindex $used 0]]
    }
} message]
if {$failed} {
    set status 1
    note "FAILED: $message"
}

# ---- record ---------------------------------------------------------------------------
file mkdir runs
set channel [open runs/$run_name.txt w]
puts $channel "# Generated by scripts/model_runs.tcl: tclsh scripts/model_runs.tcl $argv"
puts $channel "# commit $commit, [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC,\
    [expr {[clock seconds] - $started}] s of wall time, exit status $status."
puts $channel "# Figures of the real-number model (model/fas_sampler.sv) with the parameter files"
puts $channel "# [join $files {, }]."
if {[llength [lsearch -all -glob $files tests/cases/*]]} {
    puts $channel "# These are the project's test inputs, written by hand or perturbed from the nominal"
    puts $channel "# file, not parameters from block runs."
}
if {[llength [lsearch -all -glob $files runs/model_params_*]]} {
    puts $channel "# Their parameters come from the block runs that make model-params recorded, one file a"
    puts $channel "# mismatch seed."
}
puts $channel [join $notes \n]
close $channel

# ---- table -----------------------------------------------------------------------------
if {!$failed} {
    lassign $table header rows
    set channel [open runs/$run_name.dat w]
    puts $channel "# $header"
    puts $channel [join $rows \n]
    close $channel
    puts "runs/$run_name.dat, runs/$run_name.txt"
} else {
    file delete -force runs/$run_name.dat
}
exit $status
