# ==========================================================================
# fas_measure.tcl : measurements of the sampler's bench records
# ==========================================================================

package require Tcl 8.6
package provide fas_measure 1.0

namespace eval fas_measure {
    namespace export read_wrdata crossings value_at sample_record pulses_before check_record \
        release_time after_time startup_time settled_start mean_over run_cost cost_lines \
        dft bin_power sndr_db sfdr_db complex_gain spur_dbc ab_spur_prediction \
        prediction_error settling_time phase_margin noise_density supply_power

    # frame timing
    variable period 5e-9
    variable frame 40e-9
    # set A is units 0-3, set B units 4-7
    variable units {A {0 1 2 3} B {4 5 6 7}}
    variable transfer_vector {A xa B xb}
    # a sample's taps start six periods before it
    variable first_tap 30e-9
    # allowed offset of a unit's fall from its slot
    variable fall_tolerance 1e-9
    # frames start a quarter period before bp0 falls: each slot's tolerance, and the
    # second fall of a switch reopened until its track signal falls, stay in its frame
    variable frame_lead 1.25e-9
    # shortest full tracking: 1.5 periods less 1 ns
    variable minimum_track 6.5e-9
    # text in no wrdata number: a character but digits, signs, points and e, or
    # numbers run together that scan would split (a sign or second point in a token)
    variable garbled {[^-+.0-9eE \t\r\n]|[0-9.][-+]|\.[0-9]*\.|[eE][-+]?[0-9]*[.eE]}

    # next stage: CONN and HOLD are 0 to 1 V switch controls, on above 0.5 V
    variable switch_level 0.5
    # the CLK edge is interpolated between time points, and the bridge takes the
    # first point past it: at the whole circuit's steps they lie up to ~150 ps apart
    variable connect_tolerance 300e-12
    variable break_before_make 50e-12

    # start-up: outputs every 20 ns, compared one low-IF period (64 outputs) apart
    variable output_period 20e-9
    variable startup_tolerance 0.4e-3
    variable startup_lag 64

    # inventory types that are MOS transistors (PSP103VA is the kit's OSDI model)
    variable mos_types {^(PSP|BSIM|B3SOI|B4SOI|HiSIM|VDMOS|Mos[0-9]+$)}
}

# ---- helpers ---------------------------------------------------------------

# Refuse a list unless it holds only finite numbers.
proc fas_measure::require_numbers {what values} {
    if {[catch {expr {abs([::tcl::mathop::+ 0.0 {*}$values]) < 1e300}} finite]
            || !$finite} {
        error "$what: not a list of finite numbers: [string range $values 0 80]"
    }
}

# Refuse a waveform unless its lists are numeric, of equal length, at least two points.
proc fas_measure::require_waveform {what times values} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "$what: [llength $times] times and [llength $values] values"
    }
    require_numbers $what $times
    require_numbers $what $values
}

# Linear interpolation between (x1, y1) and (x2, y2) at x.
proc fas_measure::interpolate {x1 y1 x2 y2 x} {
    expr {$y1 + ($y2 - $y1) * ($x - $x1) / double($x2 - $x1)}
}

# ---- wrdata files ----------------------------------------------------------

# Layout of a wrdata header: {columns width scale_columns}, columns a dict of name to index.
proc fas_measure::header_layout {header} {
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "wrdata: no header line of vector names (set wr_vecnames)"
    }
    set scale [lindex $names 0]
    set columns [dict create $scale 0]
    set repeated [lsearch -all -exact $names $scale]
    set even [lsearch -all -exact [lmap {first second} $names {set first}] $scale]
    if {[llength $repeated] == 1} {
        # wr_singlescale
        set vectors [lrange $names 1 end]
        set step 1
    } elseif {[llength $names] % 2 == 0
            && [llength $even] == [llength $names] / 2
            && [llength $repeated] == [llength $even]} {
        # scale repeated before each vector
        set vectors [lmap {first second} $names {set second}]
        set step 2
    } else {
        error "wrdata: header is neither paired nor single-scale: $header"
    }
    set column 1
    foreach name $vectors {
        if {[dict exists $columns $name]} {
            error "wrdata: vector $name appears twice in the header"
        }
        dict set columns $name $column
        incr column $step
    }
    return [list $columns [llength $names] $repeated]
}

# Name the first line that the scan format refuses: ragged or not numeric.
proc fas_measure::bad_line {lines format width} {
    variable garbled
    set number 1
    foreach line $lines {
        incr number
        if {[regexp $garbled $line]} {
            return "line $number is not numeric: [string range $line 0 80]"
        }
        set row [scan $line $format]
        if {[lindex $row end] == [string length $line]
                && ![catch {require_numbers line [lrange $row 0 end-1]}]} {
            continue
        }
        set count [regexp -all {\S+} $line]
        if {$count != $width} {
            return "line $number has $count columns, $width expected"
        }
        return "line $number is not numeric: [string range $line 0 80]"
    }
    return "no data lines"
}

# Columns of a flat list of rows of count values, in one pass.
proc fas_measure::transpose {flat count} {
    set names {}
    set appends {}
    set results {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names value$index
        append appends "lappend column$index \$value$index\n"
        append results " \$column$index"
    }
    apply [list flat "foreach [list $names] \$flat {$appends}\nlist$results"] $flat
}

# A list without the elements at the sorted indices rows.
proc fas_measure::drop_rows {values rows} {
    set index -1
    set position 0
    set next [lindex $rows 0]
    lmap value $values {
        if {[incr index] == $next} {
            set next [lindex $rows [incr position]]
            continue
        }
        set value
    }
}

# Read an ngspice wrdata file with a header of names: dict of the scale and the named vectors.
proc fas_measure::read_wrdata {path names} {
    variable garbled
    if {![file isfile $path] || ![file readable $path]} {
        error "wrdata: cannot read $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set body [string trimright [read $channel]]
    close $channel
    set lines [split $body \n]
    lassign [header_layout $header] columns width repeated
    foreach name $names {
        if {![dict exists $columns $name]} {
            error "wrdata: vector $name not in $path (has [dict keys $columns])"
        }
    }
    set wanted [lsort -integer -unique [concat 0 [lmap name $names {dict get $columns $name}]]]
    # scan parses every column, keeps the wanted ones and counts the characters used
    set format ""
    for {set index 0} {$index < $width} {incr index} {
        append format [expr {$index in $wanted ? "%e" : "%*e"}]
    }
    append format " %n"
    set rows [lmap line $lines {
        set row [scan $line $format]
        if {[lindex $row end] != [string length $line]} break
        lrange $row 0 end-1
    }]
    if {$body eq "" || [llength $rows] != [llength $lines] || [regexp $garbled $body]
            || [catch {require_numbers wrdata [set flat [concat {*}$rows]]}]} {
        error "wrdata: $path: [bad_line $lines $format $width]"
    }
    # repeated scale columns, checked on the first and last lines
    foreach line [list [lindex $lines 0] [lindex $lines end]] {
        set row [scan $line [string repeat %e $width]]
        foreach index $repeated {
            if {[lindex $row $index] != [lindex $row 0]} {
                error "wrdata: $path: scale column [expr {$index + 1}] differs from the first"
            }
        }
    }
    set values [transpose $flat [llength $wanted]]
    set scale_name [lindex [dict keys $columns] 0]
    # ngspice prints 10 digits, so two close steps can print one time: the later row stands
    set earlier {}
    set previous -Inf
    set index 0
    foreach time [lindex $values 0] {
        if {$time == $previous} {
            lappend earlier [expr {$index - 1}]
        } elseif {!($time > $previous)} {
            error "wrdata: $path: $scale_name decreasing at line [expr {$index + 2}]"
        }
        set previous $time
        incr index
    }
    if {[llength $earlier]} {
        set values [lmap column $values {drop_rows $column $earlier}]
    }
    set scale [lindex $values 0]
    set data [dict create $scale_name $scale]
    foreach name $names {
        dict set data $name [lindex $values [lsearch -exact $wanted [dict get $columns $name]]]
    }
    return $data
}

# ---- crossings and values --------------------------------------------------

# Rising and falling crossings of level, interpolated: dict rise and fall.
proc fas_measure::edges {times values level} {
    require_waveform edges $times $values
    set rise {}
    set fall {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    set above [expr {$previous_value >= $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($value >= $level) != $above} {
            set above [expr {!$above}]
            set crossing [interpolate $previous_value $previous_time $value $time $level]
            if {$above} {lappend rise $crossing} else {lappend fall $crossing}
        }
        set previous_time $time
        set previous_value $value
    }
    dict create rise $rise fall $fall
}

# Times of the crossings of level on edge rise, fall or both, linearly interpolated.
proc fas_measure::crossings {times values level edge} {
    if {$edge ni {rise fall both}} {
        error "crossings: edge is rise, fall or both, not $edge"
    }
    set found [edges $times $values $level]
    if {$edge eq "both"} {
        return [lsort -real [concat [dict get $found rise] [dict get $found fall]]]
    }
    dict get $found $edge
}

# Value of a waveform at time, linearly interpolated; an error outside the record.
proc fas_measure::value_at {times values time} {
    if {[llength $times] != [llength $values] || [llength $times] == 0
            || ![string is double -strict $time]} {
        error "value_at: no waveform or no time"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {!($time >= $first && $time <= $last)} {
        error "value_at: $time s outside the record $first .. $last s"
    }
    set index [lsearch -sorted -increasing -real -bisect $times $time]
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set next [expr {$index + 1}]
    interpolate [lindex $times $index] [lindex $values $index] \
        [lindex $times $next] [lindex $values $next] $time
}

# Time average of a waveform from start to end: trapezoids, the ends interpolated.
proc fas_measure::mean_over {times values start end} {
    require_waveform mean_over $times $values
    require_numbers mean_over [list $start $end]
    if {!($end > $start)} {error "mean_over: window [ns $start] .. [ns $end]"}
    set first [lsearch -sorted -increasing -real -bisect $times $start]
    set last [lsearch -sorted -increasing -real -bisect $times $end]
    set window_times [concat $start [lrange $times $first+1 $last] $end]
    set window_values [concat [value_at $times $values $start] \
        [lrange $values $first+1 $last] [value_at $times $values $end]]
    set area 0.0
    set previous_time $start
    set previous_value [lindex $window_values 0]
    foreach time [lrange $window_times 1 end] value [lrange $window_values 1 end] {
        set area [expr {$area + ($time - $previous_time) * ($value + $previous_value) / 2.0}]
        set previous_time $time
        set previous_value $value
    }
    expr {$area / ($end - $start)}
}

# Elements of a sorted list that lie in the open interval (start, end).
proc fas_measure::between {values start end} {
    lmap value $values {
        if {$value > $start && $value < $end} {set value} else continue
    }
}

# Last element of a sorted list below limit, or "" if none.
proc fas_measure::last_before {values limit} {
    set found ""
    foreach value $values {
        if {$value >= $limit} break
        set found $value
    }
    return $found
}

# ---- sample record ---------------------------------------------------------

# High windows of a logic waveform: list of {rise fall} pairs with both crossings recorded.
proc fas_measure::high_windows {times values level} {
    set found [edges $times $values $level]
    set rise [dict get $found rise]
    set fall [dict get $found fall]
    if {[llength $fall] && [llength $rise] && [lindex $fall 0] < [lindex $rise 0]} {
        set fall [lrange $fall 1 end]
    }
    lmap start $rise end $fall {
        if {$end eq ""} break
        list $start $end
    }
}

# Number of vld pulses that rise before time: the skip that starts a record there.
proc fas_measure::pulses_before {data vddd time} {
    foreach name {time vld} {
        if {![dict exists $data $name]} {error "pulses_before: no vector $name"}
    }
    require_numbers pulses_before [list $vddd $time]
    set count 0
    foreach pulse [high_windows [dict get $data time] [dict get $data vld] [expr {$vddd / 2.0}]] {
        if {[lindex $pulse 0] >= $time} break
        incr count
    }
    return $count
}

# A time in seconds as text in nanoseconds, for messages.
proc fas_measure::ns {time} {
    format "%.3f ns" [expr {$time * 1e9}]
}

# Set whose transfer switches are on at time: A or B.
proc fas_measure::transferring_set {data time level} {
    set times [dict get $data time]
    set a [expr {[value_at $times [dict get $data xa] $time] > $level}]
    set b [expr {[value_at $times [dict get $data xb] $time] > $level}]
    if {$a == $b} {
        set state [expr {$a ? "high" : "low"}]
        error "record refused: xa and xb both $state at the sample at [ns $time]"
    }
    expr {$a ? "A" : "B"}
}

# Held outputs of vld pulses: dict samples, times (CLK edges), sets, read_times.
proc fas_measure::sample_record {data vddd count {skip 0}} {
    # Each sample is the next stage's held value (vheld), read midway between CONN
    # opening at the rising CLK edge inside the pulse and HOLD resetting the
    # capacitors. count is a number of pulses or "all" that follow the skipped ones.
    variable switch_level
    foreach name {time vheld conn hold clk vld xa xb} {
        if {![dict exists $data $name]} {error "record refused: no vector $name"}
    }
    if {!(($count eq "all" || ([string is integer -strict $count] && $count >= 1))
            && [string is integer -strict $skip] && $skip >= 0)} {
        error "sample_record: count $count, skip $skip"
    }
    set level [expr {$vddd / 2.0}]
    set time [dict get $data time]
    set clock_edges [crossings $time [dict get $data clk] $level rise]
    set connect [edges $time [dict get $data conn] $switch_level]
    set reset [edges $time [dict get $data hold] $switch_level]
    set pulses [lrange [high_windows $time [dict get $data vld] $level] $skip end]
    if {$count eq "all"} {
        if {[llength $pulses] == 0} {
            error "sample_record: no vld pulses after skipping $skip"
        }
    } else {
        set pulses [lrange $pulses 0 $count-1]
        if {[llength $pulses] < $count} {
            error "sample_record: [llength $pulses] vld pulses after skipping $skip,\
                $count needed"
        }
    }
    set samples {}
    set times {}
    set sets {}
    set read_times {}
    foreach pulse $pulses {
        set inside [between $clock_edges {*}$pulse]
        if {[llength $inside] != 1} {
            error "record refused: vld pulse at [ns [lindex $pulse 0]] holds\
                [llength $inside] rising CLK edges"
        }
        set edge [lindex $inside 0]
        set read [held_time $data $connect $reset $edge [lindex $pulse 1]]
        lappend times $edge
        lappend read_times $read
        lappend samples [value_at $time [dict get $data vheld] $read]
        lappend sets [transferring_set $data $edge $level]
    }
    dict create samples $samples times $times sets $sets read_times $read_times
}

# Time to read the held value of the CLK edge at edge: midway from CONN opening to HOLD closing.
proc fas_measure::held_time {data connect reset edge end} {
    variable switch_level
    variable connect_tolerance
    variable break_before_make
    set opening [between [dict get $connect fall] \
        [expr {$edge - $connect_tolerance}] [expr {$edge + $connect_tolerance}]]
    if {[llength $opening] != 1} {
        error "record refused: CONN opens [llength $opening] times within\
            [ns $connect_tolerance] of the CLK edge at [ns $edge]"
    }
    set open [lindex $opening 0]
    if {[value_at [dict get $data time] [dict get $data hold] $open] > $switch_level} {
        error "record refused: HOLD is closed when CONN opens at [ns $open]"
    }
    set closing [between [dict get $reset rise] [expr {$edge - $connect_tolerance}] $end]
    if {[llength $closing] == 0} {
        error "record refused: HOLD does not close from CONN opening at [ns $open] to the\
            end of the vld pulse at [ns $end]"
    }
    set close [lindex $closing 0]
    if {$close - $open < $break_before_make} {
        error "record refused: HOLD closes [ns [expr {$close - $open}]] after CONN opens at\
            [ns $open], [ns $break_before_make] needed"
    }
    expr {($open + $close) / 2.0}
}

# ---- record checks (design review F1 and F5) -------------------------------

# Refuse a record whose units fall other than once a frame or not fully tracked before a transfer.
proc fas_measure::check_record {data vddd record} {
    set level [expr {$vddd / 2.0}]
    set time [dict get $data time]
    foreach unit {0 1 2 3 4 5 6 7} {
        if {![dict exists $data bp$unit]} {error "check_record: no vector bp$unit"}
        set unit_edges($unit) [edges $time [dict get $data bp$unit] $level]
    }
    check_frames [array get unit_edges] [lindex $time end] $record
    check_tracking $data $level [array get unit_edges] $record
    return ""
}

# Check that every unit falls once in each frame of the record, in its slot after bp0.
proc fas_measure::check_frames {unit_edges data_end record} {
    # Frames start frame_lead before bp0 falls for the first sample's first tap; a
    # last frame that the data ends inside needs only the falls due before the end.
    # After a reset bp0 can first fall a frame after the others: the frames then
    # count back from its first fall, and in a frame before it no unit is due
    # before its own first fall.
    variable period
    variable frame
    variable first_tap
    variable fall_tolerance
    variable frame_lead
    set first [lindex [dict get $record times] 0]
    set last [lindex [dict get $record times] end]
    set bp0_falls [dict get $unit_edges 0 fall]
    if {[llength $bp0_falls] == 0} {
        error "record refused: bp0 does not fall"
    }
    set bp0_first [expr {[lindex $bp0_falls 0] - $frame_lead}]
    set tap [expr {$first - $first_tap + $fall_tolerance}]
    set reference [last_before $bp0_falls $tap]
    if {$reference eq ""} {
        set reference [lindex $bp0_falls 0]
        set reference [expr {$reference - $frame * ceil(($reference - $tap) / $frame)}]
    }
    for {set start [expr {$reference - $frame_lead}]} {$start < $last} \
            {set start [expr {$start + $frame}]} {
        set end [expr {min($start + $frame, $data_end)}]
        set reference [expr {$start + $frame_lead}]
        foreach unit {0 1 2 3 4 5 6 7} {
            set expected [expr {$reference + $unit * $period}]
            set unit_falls [dict get $unit_edges $unit fall]
            set falls [lmap fall $unit_falls {
                if {$fall >= $start && $fall < $end} {set fall} else continue
            }]
            set required [expr {$expected + $fall_tolerance < $end
                && ($start >= $bp0_first || [llength $unit_falls] == 0
                    || $expected + $fall_tolerance >= [lindex $unit_falls 0])}]
            if {[llength $falls] > 1 || [llength $falls] < $required} {
                error "record refused: bp$unit falls [llength $falls] times in the frame\
                    from [ns $start]"
            }
            foreach fall $falls {
                if {abs($fall - $expected) > $fall_tolerance} {
                    error "record refused: bp$unit falls at [ns $fall], [ns $expected] expected"
                }
            }
            # later slots count from bp0's actual fall
            if {$unit == 0 && [llength $falls]} {set reference [lindex $falls 0]}
        }
    }
}

# Check that the set of each sample fully tracked before its transfer.
proc fas_measure::check_tracking {data level unit_edges record} {
    # Falls count from the end of the set's previous transfer, or from one frame
    # before this transfer where that is longer ago (after a reset or mode change).
    variable units
    variable transfer_vector
    variable frame
    variable minimum_track
    set time [dict get $data time]
    foreach set_name {A B} {
        set vector [dict get $transfer_vector $set_name]
        set transfer($set_name) [edges $time [dict get $data $vector] $level]
    }
    foreach sample_time [dict get $record times] set_name [dict get $record sets] {
        set start [last_before [dict get $transfer($set_name) rise] $sample_time]
        if {$start eq ""} {
            error "record refused: set $set_name has no transfer before the sample at\
                [ns $sample_time]"
        }
        set since [last_before [dict get $transfer($set_name) fall] $start]
        if {$since eq "" || $since < $start - $frame} {
            set since [expr {$start - $frame}]
        }
        foreach unit [dict get $units $set_name] {
            set falls [between [dict get $unit_edges $unit fall] $since $sample_time]
            if {[llength $falls] != 1} {
                error "record refused: bp$unit falls [llength $falls] times from [ns $since]\
                    to the sample at [ns $sample_time]"
            }
            set fall [lindex $falls 0]
            if {$fall > $start} {
                error "record refused: bp$unit falls at [ns $fall], during the transfer\
                    from [ns $start]"
            }
            set rise [last_before [dict get $unit_edges $unit rise] $fall]
            if {$rise eq ""} {
                error "record refused: bp$unit has no rise before its fall at [ns $fall]"
            }
            if {$fall - $rise < $minimum_track} {
                error "record refused: bp$unit tracked [ns [expr {$fall - $rise}]] before its\
                    fall at [ns $fall] (sample at [ns $sample_time])"
            }
        }
    }
}

# ---- start-up ----------------------------------------------------------------

# Reset release: the one rising crossing of rstn through vddd/2.
proc fas_measure::release_time {data vddd} {
    foreach name {time rstn} {
        if {![dict exists $data $name]} {error "record refused: no vector $name"}
    }
    require_numbers release_time [list $vddd]
    set found [edges [dict get $data time] [dict get $data rstn] [expr {$vddd / 2.0}]]
    set rises [dict get $found rise]
    if {[llength $rises] != 1} {
        error "record refused: RST_N rises [llength $rises] times, once expected"
    }
    set release [lindex $rises 0]
    if {[llength [between [dict get $found fall] $release Inf]]} {
        error "record refused: RST_N falls again after its release at [ns $release]"
    }
    return $release
}

# A record cut to its part from start on: every vector of data where time >= start.
proc fas_measure::after_time {data start} {
    if {![dict exists $data time]} {error "after_time: no vector time"}
    require_numbers after_time [list $start]
    set times [dict get $data time]
    set first [lsearch -sorted -increasing -real -bisect $times $start]
    if {$first < 0 || [lindex $times $first] < $start} {incr first}
    if {$first > [llength $times] - 2} {
        error "after_time: fewer than two points from [ns $start] on"
    }
    dict map {name values} $data {lrange $values $first end}
}

# Start-up from release to the first output from which every output lies within tolerance
# of the output lag outputs later: dict startup, first, bound, miss, deviation.
proc fas_measure::startup_time {times samples release {tolerance ""} {lag ""}} {
    # first indexes the first settled output, miss the last one outside the tolerance
    # (-1 if none) with its deviation. Outputs from the last lag on have no partner,
    # so where the last comparable one still misses, the settled output cannot lie
    # before the first of them: bound is then 1 and startup a lower bound from it.
    variable output_period
    variable fall_tolerance
    variable startup_tolerance
    variable startup_lag
    if {$tolerance eq ""} {set tolerance $startup_tolerance}
    if {$lag eq ""} {set lag $startup_lag}
    require_numbers startup_time $times
    require_numbers startup_time $samples
    require_numbers startup_time [list $release $tolerance]
    if {![string is integer -strict $lag] || $lag < 1 || !($tolerance > 0)} {
        error "startup_time: lag $lag, tolerance $tolerance"
    }
    set count [llength $times]
    if {[llength $samples] != $count} {
        error "startup_time: [llength $times] times and [llength $samples] samples"
    }
    if {$count < $lag + 1} {
        error "startup_time: $count outputs, at least [expr {$lag + 1}] needed"
    }
    if {!([lindex $times 0] > $release)} {
        error "startup_time: first output at [ns [lindex $times 0]], not after the release at\
            [ns $release]"
    }

    # partners one low-IF period apart
    set span [expr {$lag * $output_period}]
    set miss -1
    set deviation 0.0
    for {set index 0} {$index + $lag < $count} {incr index} {
        set later [expr {$index + $lag}]
        set apart [expr {[lindex $times $later] - [lindex $times $index]}]
        if {abs($apart - $span) > $fall_tolerance} {
            error "record refused: outputs $index and $later are [ns $apart] apart,\
                [ns $span] expected"
        }
        set difference [expr {abs([lindex $samples $later] - [lindex $samples $index])}]
        if {$difference > $tolerance} {
            set miss $index
            set deviation $difference
        }
    }
    set first [expr {$miss + 1}]
    dict create startup [expr {[lindex $times $first] - $release}] first $first \
        bound [expr {$first == $count - $lag}] miss $miss deviation $deviation
}

# Index of the output nearest release + limit, the first that records take after a start-up within limit.
proc fas_measure::settled_start {times release limit} {
    # A start-up that meets the limit leaves every output settled from the last
    # one at or before release + limit, so the nearest output is settled too.
    # Unlike the first output after that time, it stays the same output when
    # the CLK and RST_N edges move by picoseconds, so records placed by their
    # nominal times (and tone changes timed to them) keep their place.
    variable output_period
    require_numbers settled_start $times
    require_numbers settled_start [list $release $limit]
    set target [expr {$release + $limit}]
    set found -1
    set index 0
    foreach time $times {
        if {abs($time - $target) <= $output_period / 2.0} {set found $index}
        if {$time > $target} break
        incr index
    }
    if {$found < 0} {
        error "settled_start: no output within [ns [expr {$output_period / 2.0}]] of\
            [ns $target], [ns $limit] after the release"
    }
    return $found
}

# ---- spectrum --------------------------------------------------------------

# Coherent DFT of N real samples: bins 0..N/2 as {re im}; a tone of amplitude A at bin k reads A.
proc fas_measure::dft {samples} {
    set count [llength $samples]
    if {$count < 4 || $count % 2} {
        error "dft: $count samples, an even count of at least 4 needed"
    }
    require_numbers dft $samples
    set turn [expr {2.0 * acos(-1) / $count}]
    set bins {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach sample $samples {
            set angle [expr {$turn * (($bin * $index) % $count)}]
            set real [expr {$real + $sample * cos($angle)}]
            set imaginary [expr {$imaginary - $sample * sin($angle)}]
            incr index
        }
        # DC and N/2 appear once in a real spectrum, the others twice
        set scale [expr {($bin == 0 || 2 * $bin == $count) ? 1.0 / $count : 2.0 / $count}]
        lappend bins [list [expr {$real * $scale}] [expr {$imaginary * $scale}]]
    }
    return $bins
}

# Amplitude of a complex number {re im}.
proc fas_measure::magnitude {value} {
    lassign $value real imaginary
    expr {hypot($real, $imaginary)}
}

# Refuse a bin number outside lowest..N/2 of a spectrum.
proc fas_measure::require_bin {what bins bin lowest} {
    set last [expr {[llength $bins] - 1}]
    if {![string is integer -strict $bin] || $bin < $lowest || $bin > $last} {
        error "$what: no bin $bin in $lowest..$last"
    }
}

# Mean-square power of a bin: |X|^2/2 for a tone, |X|^2 for DC and N/2.
proc fas_measure::bin_power {bins bin} {
    require_bin bin_power $bins $bin 0
    set amplitude [magnitude [lindex $bins $bin]]
    expr {($bin == 0 || $bin == [llength $bins] - 1) ? $amplitude ** 2 : $amplitude ** 2 / 2.0}
}

# Powers of the bins 1..N/2 other than the signal bin.
proc fas_measure::other_powers {bins signal_bin} {
    set powers {}
    for {set bin 1} {$bin < [llength $bins]} {incr bin} {
        if {$bin != $signal_bin} {lappend powers [bin_power $bins $bin]}
    }
    return $powers
}

# SNDR in dB: signal bin against all other bins 1..N/2.
proc fas_measure::sndr_db {bins signal_bin} {
    require_bin sndr_db $bins $signal_bin 1
    set noise [::tcl::mathop::+ 0.0 {*}[other_powers $bins $signal_bin]]
    if {$noise <= 0} {error "sndr_db: no power outside bin $signal_bin"}
    expr {10 * log10([bin_power $bins $signal_bin] / $noise)}
}

# SFDR in dB: signal bin over the largest other bin but DC.
proc fas_measure::sfdr_db {bins signal_bin} {
    require_bin sfdr_db $bins $signal_bin 1
    set spur [::tcl::mathfunc::max {*}[other_powers $bins $signal_bin]]
    if {$spur <= 0} {error "sfdr_db: no power outside bin $signal_bin"}
    expr {10 * log10([bin_power $bins $signal_bin] / $spur)}
}

# Complex gain of a bin against a reference tone: dict re, im, magnitude, phase_deg, gain_db.
proc fas_measure::complex_gain {bins signal_bin amplitude phase_deg} {
    require_numbers complex_gain [list $amplitude $phase_deg]
    require_bin complex_gain $bins $signal_bin 0
    if {$amplitude <= 0} {error "complex_gain: reference amplitude $amplitude"}
    lassign [lindex $bins $signal_bin] real imaginary
    set size [expr {hypot($real, $imaginary) / $amplitude}]
    if {$size == 0} {error "complex_gain: bin $signal_bin is empty"}
    set phase [expr {atan2($imaginary, $real) - $phase_deg * acos(-1) / 180}]
    dict create re [expr {$size * cos($phase)}] im [expr {$size * sin($phase)}] \
        magnitude $size phase_deg [expr {atan2(sin($phase), cos($phase)) * 180 / acos(-1)}] \
        gain_db [expr {20 * log10($size)}]
}

# ---- settling --------------------------------------------------------------

# Settling time after t0: last exit from tolerance x |v(tf) - v(t0)| around v(tf), minus t0.
proc fas_measure::settling_time {times values t0 tf {tolerance 0.002}} {
    # The band is relative to the step from v(t0) to v(tf). A waveform whose last
    # recorded point before tf still lies outside the band never entered it.
    require_waveform settling_time $times $values
    require_numbers settling_time [list $t0 $tf $tolerance]
    if {!($tf > $t0) || !($tolerance > 0 && $tolerance < 1)} {
        error "settling_time: window $t0 .. $tf s, tolerance $tolerance"
    }
    set final [value_at $times $values $tf]
    set band [expr {$tolerance * abs($final - [value_at $times $values $t0])}]
    if {$band == 0} {error "settling_time: no step from $t0 to $tf s"}
    # the window's points, t0 and tf included
    set first [lsearch -sorted -increasing -real -bisect $times $t0]
    set last [lsearch -sorted -increasing -real -bisect $times $tf]
    set window_times [concat $t0 [lrange $times $first+1 $last] $tf]
    set window_values [concat [value_at $times $values $t0] \
        [lrange $values $first+1 $last] $final]
    if {[lindex $window_times end-1] == $tf} {
        set window_times [lrange $window_times 0 end-1]
        set window_values [lrange $window_values 0 end-1]
    }
    # last point outside the band
    set outside -1
    set index 0
    foreach value $window_values {
        if {abs($value - $final) > $band} {set outside $index}
        incr index
    }
    if {$outside >= [llength $window_values] - 2} {
        error "settling_time: never inside the band before $tf s"
    }
    set value [lindex $window_values $outside]
    set edge [expr {$value > $final ? $final + $band : $final - $band}]
    set exit [interpolate $value [lindex $window_times $outside] \
        [lindex $window_values $outside+1] [lindex $window_times $outside+1] $edge]
    expr {$exit - $t0}
}

# ---- A/B spur --------------------------------------------------------------

# Spur bin against the signal bin in dBc (amplitude ratio).
proc fas_measure::spur_dbc {bins signal_bin spur_bin} {
    require_bin spur_dbc $bins $signal_bin 1
    require_bin spur_dbc $bins $spur_bin 1
    set signal [magnitude [lindex $bins $signal_bin]]
    set spur [magnitude [lindex $bins $spur_bin]]
    if {$signal_bin == $spur_bin || $signal == 0 || $spur == 0} {
        error "spur_dbc: bins $signal_bin and $spur_bin give no ratio"
    }
    expr {20 * log10($spur / $signal)}
}

# Predicted A/B spur in dBc, 20 log10(|GA - GB'| / |GA + GB'|), GB' = GB turned back 2 pi f offset.
proc fas_measure::ab_spur_prediction {gain_a gain_b {offset 20e-9} {frequency 0.78125e6}} {
    # gains {re im}; offset: how much later set B's record starts, less whole periods of f
    require_numbers ab_spur_prediction [concat $gain_a $gain_b [list $offset $frequency]]
    if {[llength $gain_a] != 2 || [llength $gain_b] != 2} {
        error "ab_spur_prediction: gains are {re im} pairs"
    }
    lassign $gain_a a_real a_imaginary
    lassign $gain_b b_real b_imaginary
    set angle [expr {-2 * acos(-1) * $frequency * $offset}]
    set b_real_rotated [expr {$b_real * cos($angle) - $b_imaginary * sin($angle)}]
    set b_imaginary_rotated [expr {$b_real * sin($angle) + $b_imaginary * cos($angle)}]
    set difference [expr {hypot($a_real - $b_real_rotated,
        $a_imaginary - $b_imaginary_rotated)}]
    set sum [expr {hypot($a_real + $b_real_rotated, $a_imaginary + $b_imaginary_rotated)}]
    if {$difference == 0 || $sum == 0} {error "ab_spur_prediction: no ratio"}
    expr {20 * log10($difference / $sum)}
}

# |predicted - measured| in dB; 0 where the measured spur is below floor_dbc.
proc fas_measure::prediction_error {predicted measured {floor_dbc -80}} {
    require_numbers prediction_error [list $predicted $measured $floor_dbc]
    expr {$measured < $floor_dbc ? 0.0 : abs($predicted - $measured)}
}

# ---- stability -------------------------------------------------------------

# Unity-gain frequency and phase margin (180 + phase at |L| = 1) of a loop gain L.
proc fas_measure::phase_margin {frequencies magnitudes phases {scale linear}} {
    # L is that of 1/(1 + L): its phase starts near 0 and falls. Magnitudes are
    # linear or in dB (scale), phases in degrees, unwrapped with the first in
    # (-180, 180]; a phase starting beyond +-135 (L of the wrong sign) and more
    # than one unity crossing are refused. Result: dict unity_hz, margin_deg.
    require_waveform phase_margin $frequencies $magnitudes
    require_waveform phase_margin $frequencies $phases
    if {$scale ni {linear db}} {error "phase_margin: scale is linear or db, not $scale"}
    set decibels [lmap value $magnitudes {
        if {$scale eq "db"} {set value} elseif {$value > 0} {
            expr {20 * log10($value)}
        } else {error "phase_margin: magnitude $value"}
    }]
    set unwrapped [unwrap_degrees $phases]
    if {abs([lindex $unwrapped 0]) > 135} {
        error "phase_margin: phase starts at [lindex $unwrapped 0] deg, not near 0"
    }
    set crossings {}
    for {set index 1} {$index < [llength $decibels]} {incr index} {
        set before [lindex $decibels $index-1]
        set after [lindex $decibels $index]
        if {($before >= 0) != ($after >= 0)} {lappend crossings $index}
    }
    if {[llength $crossings] != 1 || [lindex $decibels 0] < 0} {
        error "phase_margin: [llength $crossings] unity-gain crossings from above, one needed"
    }
    set index [lindex $crossings 0]
    set fraction [expr {[lindex $decibels $index-1]
        / ([lindex $decibels $index-1] - [lindex $decibels $index])}]
    set low [lindex $frequencies $index-1]
    set high [lindex $frequencies $index]
    if {!($low > 0 && $high > $low)} {error "phase_margin: frequencies not increasing"}
    set unity [expr {$low * ($high / $low) ** $fraction}]
    set phase [expr {[lindex $unwrapped $index-1]
        + $fraction * ([lindex $unwrapped $index] - [lindex $unwrapped $index-1])}]
    dict create unity_hz $unity margin_deg [expr {180 + $phase}]
}

# Phases in degrees without 360-degree jumps, the first in (-180, 180].
proc fas_measure::unwrap_degrees {phases} {
    set first [lindex $phases 0]
    set previous [expr {$first - 360 * ceil(($first - 180) / 360.0)}]
    set offset [expr {$previous - $first}]
    lmap phase $phases {
        set phase [expr {$phase + $offset}]
        set jump [expr {360 * round(($phase - $previous) / 360.0)}]
        set offset [expr {$offset - $jump}]
        set previous [expr {$phase - $jump}]
    }
}

# ---- noise -----------------------------------------------------------------

# Input-referred density in nV/rtHz: sqrt(vn^2 + sum(kT/C variances)/band).
proc fas_measure::noise_density {density variances {band 25e6}} {
    require_numbers noise_density [concat [list $density $band] $variances]
    if {$density < 0 || $band <= 0} {
        error "noise_density: density $density V/rtHz, band $band Hz"
    }
    if {[llength $variances] == 0} {error "noise_density: no kT/C variances"}
    foreach variance $variances {
        if {$variance < 0} {error "noise_density: variance $variance V^2"}
    }
    expr {sqrt($density ** 2 + [::tcl::mathop::+ 0.0 {*}$variances] / $band) * 1e9}
}

# ---- supply power ----------------------------------------------------------------

# Average power through a voltage source from start to end, in W: the mean of v x i,
# trapezoids with the window's ends interpolated. ngspice counts a source's current
# from its positive node through the source, so a supply (orientation supply)
# delivers -v x i and a 0 V sense source in series with a load, positive node on
# the supply side (orientation sense), passes +v x i. Either must be positive on
# average: a negative mean is a wrong sign, never a small figure.
proc fas_measure::supply_power {times voltages currents start end orientation} {
    switch -- $orientation {
        supply {set sign -1.0}
        sense {set sign 1.0}
        default {error "supply_power: orientation is supply or sense, not $orientation"}
    }
    require_waveform supply_power $times $voltages
    require_waveform supply_power $times $currents
    require_numbers supply_power [list $start $end]
    set previous -Inf
    set index 0
    foreach time $times {
        if {!($time > $previous)} {
            error "supply_power: time [ns $time] at point $index does not follow [ns $previous]"
        }
        set previous $time
        incr index
    }
    if {!($start >= [lindex $times 0] && $end <= [lindex $times end])} {
        error "supply_power: window [ns $start] .. [ns $end] outside the record\
            [ns [lindex $times 0]] .. [ns [lindex $times end]]"
    }
    set products [lmap voltage $voltages current $currents {
        expr {$sign * $voltage * $current}
    }]
    set power [mean_over $times $products $start $end]
    if {!($power > 0)} {
        error "supply_power: [format %.4g [expr {$power * 1e3}]] mW on average as a\
            $orientation source: the current's sign or probe is wrong"
    }
    return $power
}

# ---- run cost ----------------------------------------------------------------

# Cost of an ngspice run from its log and its simulated time: dict newton_iterations,
# time_points, mos_count, cpu_s, evals_per_us_m.
proc fas_measure::run_cost {path duration} {
    # The deck prints rusage totiter and tranpoints, its CPU ticks from /proc
    # (ngspice_cpu_ticks user system per_second) and ngspice's inventory of the
    # circuit it ran, so the MOS count follows any netlist that replaces a cell.
    variable mos_types
    require_numbers run_cost [list $duration]
    if {!($duration > 0)} {error "run_cost: simulated time $duration s"}
    if {![file isfile $path] || ![file readable $path]} {
        error "run_cost: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    # progress lines end in carriage returns
    set lines [lmap line [split [string map [list \r \n] $text] \n] {string trim $line}]

    set patterns {
        newton_iterations {^Total iterations = ([0-9]+)$}
        time_points {^Transient timepoints = ([0-9]+)$}
        cpu {^ngspice_cpu_ticks ([0-9]+) ([0-9]+) ([0-9]+)$}
    }
    dict for {name pattern} $patterns {
        set found [lsearch -all -inline -regexp $lines $pattern]
        if {[llength $found] != 1} {
            error "run_cost: $path: [llength $found] lines of $name, one expected"
        }
        set match($name) [lrange [regexp -inline $pattern [lindex $found 0]] 1 end]
    }
    lassign $match(cpu) user system per_second
    if {$per_second == 0} {error "run_cost: $path: CPU ticks per second 0"}

    # inventory: lines 'type: count' up to the first blank line
    set start [lsearch -all -exact $lines "Circuit Inventory"]
    if {[llength $start] != 1} {
        error "run_cost: $path: [llength $start] circuit inventories, one expected"
    }
    set mos_count 0
    set entries 0
    foreach line [lrange $lines [lindex $start 0]+1 end] {
        if {$line eq ""} {
            if {$entries} break
            continue
        }
        if {![regexp {^(\S+): ([0-9]+)$} $line -> type number]} {
            error "run_cost: $path: inventory line '$line'"
        }
        incr entries
        if {[regexp $mos_types $type]} {incr mos_count $number}
    }
    if {$mos_count == 0} {error "run_cost: $path: no MOS transistors in the inventory"}

    set iterations [lindex $match(newton_iterations) 0]
    dict create newton_iterations $iterations time_points [lindex $match(time_points) 0] \
        mos_count $mos_count cpu_s [expr {($user + $system) / double($per_second)}] \
        evals_per_us_m [expr {double($iterations) * $mos_count / ($duration * 1e6) / 1e6}]
}

# The cost figures of a run as 'name = value' lines, for a post script to print.
proc fas_measure::cost_lines {path duration} {
    set cost [run_cost $path $duration]
    join [list \
        "newton_iterations = [dict get $cost newton_iterations]" \
        "time_points = [dict get $cost time_points]" \
        "mos_count = [dict get $cost mos_count]" \
        "cpu_s = [format %.1f [dict get $cost cpu_s]]" \
        "evals_per_us_m = [format %.2f [dict get $cost evals_per_us_m]]"] \n
}
