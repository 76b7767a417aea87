# ==========================================================================
# model.test : the real-number model, its parameters and its records
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require fas_model

set nominal_file [file join $cases model_nominal.txt]
set ideal_file [file join $cases model_ideal.txt]
set nominal [fas_model::read_parameters $nominal_file]
set ideal [fas_model::read_parameters $ideal_file]
set folder [file join [temporaryDirectory] model]
file delete -force $folder
file mkdir $folder

set pi [expr {acos(-1)}]
set low 200.78125e6
set high 250.78125e6
set start 220e-9
set stop [expr {$start + 64 * 20e-9}]

# Parameters with some values replaced, written to the test folder.
proc variant {name base changes} {
    write_file_parameters [file join $::folder ${name}_parameters.txt] [dict merge $base $changes]
}
proc write_file_parameters {path values} {
    fas_model::write_parameters $path $values "test input of model.test"
}

# A parameter file from lines of text.
proc text_file {name lines} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# The nominal file's lines with the line that matches pattern dropped,
# replaced by text, or followed by text (how: drop, replace, add).
proc edited {name pattern how {text ""}} {
    set channel [open $::nominal_file r]
    set lines {}
    foreach line [split [string trimright [read $channel]] \n] {
        if {![string match $pattern $line]} {
            lappend lines $line
            continue
        }
        switch -- $how {
            drop {}
            replace {lappend lines $text}
            add {lappend lines $line $text}
        }
    }
    close $channel
    text_file $name $lines
}

# Complex gain of a set at frequency f from the parameters: sum over its units
# of weight x RC x exp(j 2 pi f t), t the unit's slot in the set plus its instant.
proc set_gain {values set frequency} {
    set real 0.0
    set imaginary 0.0
    foreach unit [dict get $fas_measure::units $set] {
        set weight [dict get $values unit${unit}_weight]
        set tau [expr {[dict get $values unit${unit}_tau_ps] * 1e-12}]
        set time [expr {($unit % 4) * 5e-9 + [dict get $values unit${unit}_instant_ps] * 1e-12}]
        set x [expr {2 * $::pi * $frequency * $tau}]
        set angle [expr {2 * $::pi * $frequency * $time - atan($x)}]
        set size [expr {$weight / hypot(1, $x)}]
        set real [expr {$real + $size * cos($angle)}]
        set imaginary [expr {$imaginary + $size * sin($angle)}]
    }
    list $real $imaginary
}

proc magnitude {gain} {
    expr {hypot([lindex $gain 0], [lindex $gain 1])}
}

# 20 log10 |GA - GB| / |GA + GB| from the parameters.
proc spur_of {values frequency} {
    lassign [set_gain $values A $frequency] a_real a_imaginary
    lassign [set_gain $values B $frequency] b_real b_imaginary
    expr {20 * log10(hypot($a_real - $b_real, $a_imaginary - $b_imaginary)
        / hypot($a_real + $b_real, $a_imaginary + $b_imaginary))}
}

# The 64 outputs of a record from 220 ns.
proc outputs {name} {
    dict get [fas_model::take [fas_model::read_record [file join $::folder $name.txt]] 64 \
        $::start] samples
}

# ---- runs of the model, two at a time ----------------------------------------------
set runs {}
set later [variant later $ideal [dict create {*}[concat {*}[lmap unit {0 1 2 3 4 5 6 7} {
    list unit${unit}_instant_ps 10.0}]]]]
set small [variant small $ideal {unit5_weight 0.2375}]
set slow [variant slow $ideal {ota_tau_ns 4.0 offset_a_mv 1.0 offset_b_mv -2.0}]
set slewing [variant slewing $ideal {ota_slew_v_per_ns 0.02 ota_tau_ns 0.9}]
set noisy [variant noisy $ideal {noise_uv 100}]
set offset [variant offset $ideal {offset_a_mv 1.0 offset_b_mv -2.0}]
foreach {name parameters options} [list \
        ideal_low $ideal_file [list -frequency $low -stop $stop] \
        ideal_high $ideal_file [list -frequency $high -stop $stop] \
        later $later [list -frequency $low -stop $stop] \
        small $small [list -frequency $low -stop $stop] \
        small_abtest $small [list -frequency $low -stop 4200e-9 -schedule abtest] \
        nominal $nominal_file [list -frequency $low -stop $stop] \
        slow $slow [list -frequency 0 -stop 200e-9] \
        slewing_up $slewing [list -frequency 0 -stop 200e-9] \
        slewing_down $slewing [list -frequency 0 -phase 180 -stop 200e-9] \
        noisy $noisy [list -amplitude 0 -stop [expr {$start + 400 * 20e-9}]]] {
    lappend runs [list $parameters [file join $folder $name.txt] $options]
}
foreach frequency {200e6 225e6} {
    lappend runs {*}[fas_model::tone_jobs $offset $frequency [file join $folder tones]]
}
fas_model::run_batch [lsort -unique $runs]

# ---- parameter files ------------------------------------------------------------

test parameters-1.1 {the nominal file holds every parameter} -body {
    list [dict size $nominal] [dict get $nominal unit5_weight] [dict get $nominal unit7_instant_ps] \
        [dict get $nominal ota_tau_ns]
} -result {30 0.2417 -18.4 0.9}

test parameters-1.2 {comments, blanks and tight '=' are read} -body {
    set path [edited tight.txt {ota_tau_ns*} replace "ota_tau_ns=0.8 # from the block run\n   \n# end"]
    dict get [fas_model::read_parameters $path] ota_tau_ns
} -result 0.8

test parameters-1.3 {a written file reads back} -body {
    set path [write_file_parameters [file join $folder back.txt] [dict merge $nominal {unit3_tau_ps 26.5}]]
    expr {[fas_model::read_parameters $path] eq [dict merge $nominal {unit3_tau_ps 26.5}]}
} -result 1

test parameters-2.1 {a missing parameter} -body {
    fas_model::read_parameters [edited missing.txt {unit3_tau_ps*} drop]
} -returnCodes error -match glob -result {read_parameters: *missing.txt: parameter 'unit3_tau_ps' missing}

test parameters-2.2 {a repeated parameter} -body {
    fas_model::read_parameters [edited twice.txt {offset_b_mv*} add "offset_b_mv = 0.5"]
} -returnCodes error -match glob -result {*parameter 'offset_b_mv' given twice}

test parameters-2.3 {an unknown parameter} -body {
    fas_model::read_parameters [edited unknown.txt {unit7_weight*} add "unit8_weight = 0.2417"]
} -returnCodes error -match glob -result {*unknown parameter 'unit8_weight'}

test parameters-2.4 {values that are not numbers} -body {
    lmap value {0.24x nan {} 1e 0x10 --1} {
        catch {fas_model::read_parameters [edited bad.txt {unit2_weight*} replace "unit2_weight = $value"]} message
        string match "*not a number*" $message
    }
} -result {1 1 0 1 1 1}

test parameters-2.5 {a value left out is not a line of the format} -body {
    fas_model::read_parameters [edited empty.txt {unit2_weight*} replace "unit2_weight ="]
} -returnCodes error -match glob -result {*not a 'name = value' line: unit2_weight =}

test parameters-2.6 {no file} -body {
    fas_model::read_parameters [file join $folder none.txt]
} -returnCodes error -match glob -result {read_parameters: cannot read *none.txt}

test parameters-3.1 {the writer refuses a parameter left out} -body {
    write_file_parameters [file join $folder short.txt] [dict remove $nominal ota_slew_v_per_ns]
} -returnCodes error -result {write_parameters: no value of ota_slew_v_per_ns}

test parameters-3.2 {the writer refuses a name the model does not read} -body {
    write_file_parameters [file join $folder extra.txt] [dict merge $nominal {unit8_weight 0.24}]
} -returnCodes error -result {write_parameters: unit8_weight is not a model parameter}

test parameters-3.3 {the writer refuses a value that is not a finite number} -body {
    set refused {}
    foreach value {NaN Inf 0.8ns {}} {
        catch {write_file_parameters [file join $folder bad.txt] [dict merge $nominal [list ota_tau_ns $value]]} message
        lappend refused $message
    }
    set refused
} -result {{write_parameters ota_tau_ns: not a list of finite numbers: NaN} {write_parameters ota_tau_ns: not a list of finite numbers: Inf} {write_parameters ota_tau_ns: not a list of finite numbers: 0.8ns} {write_parameters ota_tau_ns: not a list of finite numbers: {}}}

# ---- the model's own reader stops the run ---------------------------------------------

# Message of a run with a parameter file, or "ran".
proc refusal {path} {
    if {[catch {fas_model::run $path [file join $::folder refused.txt] -stop 100e-9} message]} {
        return $message
    }
    return ran
}

test reader-1.1 {the model stops on a missing parameter} -body {
    refusal [edited missing.txt {unit3_tau_ps*} drop]
} -match glob -result {run: the model stopped*parameter 'unit3_tau_ps' missing*}

test reader-1.2 {on a repeated parameter} -body {
    refusal [edited twice.txt {offset_b_mv*} add "offset_b_mv = 0.5"]
} -match glob -result {run: the model stopped*line 36: parameter 'offset_b_mv' given twice*}

test reader-1.3 {on an unknown parameter} -body {
    refusal [edited unknown.txt {unit7_weight*} add "unit8_weight = 0.2417"]
} -match glob -result {*unknown parameter 'unit8_weight'*}

test reader-1.4 {on a value that is not a number} -body {
    list [refusal [edited bad.txt {unit2_weight*} replace "unit2_weight = 0.24x"]] \
        [refusal [edited bad.txt {unit2_weight*} replace "unit2_weight = nan"]]
} -match glob -result {{*parameter 'unit2_weight' is not a number: '0.24x'*} {*is not a number: 'nan'*}}

test reader-1.5 {on a time constant of zero} -body {
    refusal [edited zero.txt {unit2_tau_ps*} replace "unit2_tau_ps = 0"]
} -match glob -result {*unit2_tau_ps must be above 0*}

test reader-1.6 {on no file} -body {
    refusal [file join $folder none.txt]
} -match glob -result {run: no parameter file *none.txt}

test reader-1.7 {the nominal file runs} -body {
    refusal $nominal_file
} -result ran

# ---- records -------------------------------------------------------------------------

# A record of outputs every 20 ns from 80 ns, sets alternating from B. An
# edit replaces output n (from 1) by lines of text; its end line counts the
# outputs left, and the edit "end" replaces it.
proc record_file {name count {edits {}}} {
    set lines [list "# fas_sampler_tb: test record" "mode 0.000 00"]
    for {set index 0} {$index < $count} {incr index} {
        lappend lines [format "out %.3f %s %.12e" [expr {80 + 20 * $index}] \
            [expr {$index % 2 ? "A" : "B"}] [expr {0.001 * $index}]]
    }
    foreach {output text} [lsort -stride 2 -decreasing -index 0 $edits] {
        if {$output ne "end"} {set lines [lreplace $lines $output+1 $output+1 {*}$text]}
    }
    set outputs [llength [lsearch -all $lines "out *"]]
    if {[dict exists $edits end]} {
        lappend lines {*}[dict get $edits end]
    } else {
        lappend lines [format "end %.3f %d" [expr {80 + 20 * $count}] $outputs]
    }
    text_file $name $lines
}

test record-1.1 {output times, samples and the end} -body {
    set record [fas_model::read_record [record_file good.txt 4]]
    list {*}[dict get $record times] {*}[dict get $record samples] [dict get $record stop]
} -match within -result {80e-9 100e-9 120e-9 140e-9 0.0 0.001 0.002 0.003 160e-9 1e-15}

test record-1.2 {the sets of a record} -body {
    dict get [fas_model::read_record [record_file good.txt 4]] sets
} -result {B A B A}

test record-1.3 {take starts at the first output at or after a time} -body {
    set record [fas_model::read_record [record_file good.txt 10]]
    concat [dict get [fas_model::take $record 2 100e-9] times] \
        [dict get [fas_model::take $record 2 101e-9] times]
} -match within -result {100e-9 120e-9 120e-9 140e-9 1e-15}

test record-2.1 {a garbled value} -body {
    fas_model::read_record [record_file garbled.txt 4 {2 {{out 100.000 A 0.1x}}}]
} -returnCodes error -match glob -result {record refused: *garbled.txt line 4 is garbled: out 100.000 A 0.1x}

test record-2.2 {a set that is neither A nor B} -body {
    fas_model::read_record [record_file garbled.txt 4 {2 {{out 100.000 C 0.1}}}]
} -returnCodes error -match glob -result {record refused: *line 4 is garbled*}

test record-2.3 {an unknown line} -body {
    fas_model::read_record [record_file garbled.txt 4 {2 {{VCD info: dumpfile}}}]
} -returnCodes error -match glob -result {record refused: *line 4 is garbled*}

test record-2.4 {no file} -body {
    fas_model::read_record [file join $folder none.txt]
} -returnCodes error -match glob -result {read_record: cannot read *none.txt}

test record-2.5 {a run that stopped writes no end line} -body {
    fas_model::read_record [record_file cut.txt 4 {end {}}]
} -returnCodes error -match glob -result {record refused: *cut.txt has no end line, so its run stopped early}

test record-2.6 {an end line that miscounts} -body {
    fas_model::read_record [record_file count.txt 4 {end {{end 160.000 5}}}]
} -returnCodes error -match glob -result {record refused: *count.txt counts 5 outputs and holds 4}

test record-2.7 {output times that go back} -body {
    fas_model::read_record [record_file back.txt 4 {3 {{out 90.000 B 0.1}}}]
} -returnCodes error -match glob -result {record refused: *line 5: output times not increasing}

test record-2.8 {a record shorter than asked} -body {
    fas_model::take [fas_model::read_record [record_file short.txt 10]] 64 220e-9
} -returnCodes error -result {record refused: 3 outputs from 220.000 ns, 64 asked}

test record-2.9 {sets that do not alternate in normal mode} -body {
    fas_model::take [fas_model::read_record [record_file same.txt 10 {4 {{out 140.000 B 0.1}}}]] 8 80e-9
} -returnCodes error -result {record refused: set B twice in a row at 140.000 ns in normal mode}

test record-2.10 {a missing output} -body {
    fas_model::take [fas_model::read_record [record_file gap.txt 10 {4 {}}]] 8 80e-9
} -returnCodes error -result {record refused: outputs at 120.000 ns and 160.000 ns in mode 00}

test record-2.11 {a mode change inside the record} -body {
    fas_model::take [fas_model::read_record [record_file change.txt 10 {4 {{mode 135.000 01} {out 140.000 A 0.003}}}]] 8 80e-9
} -returnCodes error -result {record refused: the mode changes inside the record from 80.000 ns}

test record-2.12 {set A alone with an output of set B} -body {
    set lines [list "mode 0.000 01"]
    foreach time {100 140 180 220} set {A A B A} {lappend lines "out $time.000 $set 0.1"}
    lappend lines "end 240.000 4"
    fas_model::take [fas_model::read_record [text_file alone.txt $lines]] 4 100e-9
} -returnCodes error -result {record refused: mode 01 holds outputs of set A, B}

test bin-1.1 {bins of the low IF in a 64-output record} -body {
    lmap frequency {200.78125e6 249.21875e6 250.78125e6 250e6 275e6 224.21875e6 225.78125e6 309.375e6} {
        fas_model::output_bin $frequency
    }
} -result {1 1 1 0 32 31 31 12}

test bin-2.1 {a tone that is not coherent} -body {
    fas_model::output_bin 200.5e6
} -returnCodes error -result {output_bin: 200.5e6 Hz is not a multiple of 0.78125 MHz}

test run-2.1 {an option the model does not take} -body {
    fas_model::run $ideal_file [file join $folder option.txt] -stop 100e-9 -level 3
} -returnCodes error -match glob -result {run: unknown option -level *}

test run-2.2 {a run with no stop time} -body {
    fas_model::run $ideal_file [file join $folder option.txt]
} -returnCodes error -result {run: no -stop time}

test abtest-2.1 {the tester procedure refuses a record without the two mode changes} -body {
    fas_model::abtest_prediction [record_file modes.txt 80]
} -returnCodes error -match glob -result {record refused: *modes.txt: TM does not change to 01 and then to 10}

# ---- known answers of the model ---------------------------------------------------

# |sum over the four taps of exp(-j 2 pi f k T)|
proc boxcar {frequency} {
    set real 0.0
    set imaginary 0.0
    foreach tap {0 1 2 3} {
        set angle [expr {-2 * $::pi * $frequency * $tap * 5e-9}]
        set real [expr {$real + cos($angle)}]
        set imaginary [expr {$imaginary + sin($angle)}]
    }
    expr {hypot($real, $imaginary)}
}
proc rc {frequency} {
    expr {1.0 / hypot(1, 2 * $::pi * $frequency * 25e-12)}
}

test model-1.1 {ideal units: gain 20 log10(weight x boxcar x |RC|)} -body {
    dict get [fas_model::figures [outputs ideal_low] 0.2] gain_db
} -match within -result [list [expr {20 * log10(0.25 * [boxcar $low] * [rc $low])}] 0.001]

test model-1.2 {ideal units: the boxcar's droop at 200.78125 MHz is in that gain} -body {
    expr {20 * log10([boxcar $low] / 4)}
} -match within -result {-0.0033 0.0001}

test model-1.3 {ideal units: the model's own error floor, SNDR of a full-scale tone} -body {
    expr {[dict get [fas_model::figures [outputs ideal_low] 0.2] sndr_db] > 120}
} -result 1

test model-1.4 {ideal units: rejection at 250.78125 MHz is the four-tap boxcar's} -body {
    set rejection [expr {[dict get [fas_model::figures [outputs ideal_low] 0.2] gain_db]
        - [dict get [fas_model::figures [outputs ideal_high] 0.2] gain_db]}]
    list $rejection [expr {$rejection - 20 * log10([rc $low] / [rc $high])}]
} -match within -result [list [expr {20 * log10([boxcar $low] / [boxcar $high]
    * [rc $low] / [rc $high])}] [expr {20 * log10([boxcar $low] / [boxcar $high])}] 0.001]

test model-1.5 {ideal units: within 0.01 dB of the ideal 35.3 dB} -body {
    expr {[dict get [fas_model::figures [outputs ideal_low] 0.2] gain_db]
        - [dict get [fas_model::figures [outputs ideal_high] 0.2] gain_db]}
} -match within -result [list [expr {20 * log10([boxcar $low] / [boxcar $high])}] 0.01]

test model-2.1 {units sampling 10 ps later advance the output's phase by 360 f 10 ps} -body {
    lassign [dict get [fas_model::figures [outputs ideal_low] 0.2] gain] real imaginary
    lassign [dict get [fas_model::figures [outputs later] 0.2] gain] later_real later_imaginary
    expr {(atan2($later_imaginary, $later_real) - atan2($imaginary, $real)) * 180 / $pi}
} -match within -result [list [expr {360 * $low * 10e-12}] 0.002]

test model-3.1 {unit 5 of set B 5 % small: the A/B spur is |GA - GB| / |GA + GB|} -body {
    dict get [fas_model::figures [outputs small] 0.2] spur_dbc
} -match within -result [list [spur_of [dict merge $ideal {unit5_weight 0.2375}] $low] 0.01]

test model-3.2 {that spur is near 20 log10(0.0125 / 2)} -body {
    spur_of [dict merge $ideal {unit5_weight 0.2375}] $low
} -match within -result [list [expr {20 * log10(0.0125 / 1.9875)}] 0.05]

test model-3.3 {the tester procedure on the model predicts it} -body {
    set result [fas_model::abtest_prediction [file join $folder small_abtest.txt]]
    list [dict get $result offset_cycles] [dict get $result measured_dbc] \
        [dict get $result predicted_dbc]
} -match within -result [list 268 [spur_of [dict merge $ideal {unit5_weight 0.2375}] $low] \
    [spur_of [dict merge $ideal {unit5_weight 0.2375}] $low] 0.01]

test model-3.4 {equal sets leave no A/B spur above -200 dBc} -body {
    expr {[dict get [fas_model::figures [outputs ideal_low] 0.2] spur_dbc] < -200}
} -result 1

test model-4.1 {gain error: third harmonic g X^2 / (4 FS^2) against the compressed carrier} -body {
    set bins [dft [outputs nominal]]
    spur_dbc $bins 1 3
} -match within -result [list [expr {20 * log10(0.002 * (0.2 * 0.2417 * [boxcar $low]
    * [rc $low]) ** 2 / 0.16 / (1 - 3 * 0.002 * (0.2 * 0.2417 * [boxcar $low]
    * [rc $low]) ** 2 / 0.16))}] 0.01]

test model-5.1 {a constant input runs, outputs of sets B and A from 80 ns} -body {
    dict get [fas_model::read_record [file join $folder slow.txt]] sets
} -result {B A B A B A}

test model-5.2 {settling: an input of 0.2 V with offsets reaches (V + offset)(1 - exp(-12.5 ns / tau))} -body {
    dict get [fas_model::read_record [file join $folder slow.txt]] samples
} -match within -result [list {*}[lrepeat 3 \
    [expr {0.198 * (1 - exp(-12.5 / 4.0))}] [expr {0.201 * (1 - exp(-12.5 / 4.0))}]] 1e-12]

test model-5.3 {slewing: 0.2 V at 0.02 V/ns slews for 9.1 ns, then settles with tau} -body {
    list {*}[dict get [fas_model::read_record [file join $folder slewing_up.txt]] samples] \
        {*}[dict get [fas_model::read_record [file join $folder slewing_down.txt]] samples]
} -match within -result [list {*}[lrepeat 6 [expr {0.2 - 0.018 * exp(-3.4 / 0.9)}]] \
    {*}[lrepeat 6 [expr {-0.2 + 0.018 * exp(-3.4 / 0.9)}]] 1e-12]

test model-7.1 {a tone on bin 0 (200 MHz): its gain from two phases less the offsets' record} -body {
    dict get [fas_model::tone_gain_of 200e6 [file join $folder tones]] gain_db
} -match within -result [list [expr {20 * log10(0.25 * [boxcar 200e6] * [rc 200e6])}] 0.001]

test model-7.2 {a tone on bin 32 (225 MHz), where the offsets alternate} -body {
    dict get [fas_model::tone_gain_of 225e6 [file join $folder tones]] gain_db
} -match within -result [list [expr {20 * log10(0.25 * [boxcar 225e6] * [rc 225e6])}] 0.001]

test model-7.3 {the 225 MHz tone's boxcar gain is 1 / sin(pi / 8)} -body {
    boxcar 225e6
} -match within -result [list [expr {1 / sin($pi / 8)}] 1e-9]

test model-6.1 {noise of 100 uV rms on every output, within its estimate's spread} -body {
    set samples [dict get [fas_model::take [fas_model::read_record \
        [file join $folder noisy.txt]] 400 $start] samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / 400.0}]
    expr {sqrt([tcl::mathop::+ {*}[lmap value $samples {expr {($value - $mean) ** 2}}]] / 399.0)}
} -match within -result {100e-6 15e-6}

test model-6.2 {the noise repeats from run to run} -body {
    fas_model::run $noisy [file join $folder noisy_again.txt] -amplitude 0 -stop 300e-9
    expr {[lrange [dict get [fas_model::read_record [file join $folder noisy.txt]] samples] 0 10]
        eq [dict get [fas_model::read_record [file join $folder noisy_again.txt]] samples]}
} -result 1

cleanupTests
