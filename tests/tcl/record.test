# ==========================================================================
# record.test : sample records, held values and record checks
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set good [read_wrdata [file join $cases record_good.txt] $record_vectors]

# Data of a synthetic 5-frame record with faults, as read_wrdata returns it.
proc record {faults} {
    cases::data [cases::signals 5 0 $faults]
}

# Message of checking a record with faults, or "accepted".
proc verdict {faults} {
    set data [record $faults]
    if {[catch {check_record $data 1.2 [sample_record $data 1.2 all]} message]} {
        return $message
    }
    return accepted
}

# ---- sample record ---------------------------------------------------------

test sample-1.1 {outputs at the rising CLK edge inside each vld pulse} -body {
    dict get [sample_record $good 1.2 10] times
} -match within -result {70e-9 90e-9 110e-9 130e-9 150e-9 170e-9 190e-9 210e-9 230e-9 250e-9
    1e-15}

test sample-1.2 {samples: the held values} -body {
    dict get [sample_record $good 1.2 4] samples
} -match within -result [concat [lmap m {0 1 2 3} {cases::default_value $m}] 1e-6]

test sample-1.3 {the set that transferred each sample} -body {
    dict get [sample_record $good 1.2 5] sets
} -result {A B A B A}

test sample-1.4 {skipping vld pulses} -body {
    set record [sample_record $good 1.2 4 3]
    list {*}[dict get $record times] {*}[dict get $record sets]
} -match glob -result {1.3*e-7 1.5*e-7 1.7*e-7 1.9*e-7 B A B A}

test sample-1.5 {a vld pulse without a rising CLK edge is refused} -body {
    sample_record [record {{vld_glitch 2}}] 1.2 10
} -returnCodes error -result {record refused: vld pulse at 154.000 ns holds 0 rising CLK edges}

test sample-1.6 {pulses before a time: the skip that starts a record there} -body {
    list [pulses_before $good 1.2 0] [pulses_before $good 1.2 125e-9] \
        [pulses_before $good 1.2 135e-9] [pulses_before $good 1.2 1]
} -result {0 3 4 10}

test sample-1.7 {the record that pulses_before starts begins at the first pulse after the time} -body {
    dict get [sample_record $good 1.2 2 [pulses_before $good 1.2 145e-9]] times
} -match within -result {150e-9 170e-9 1e-15}

test sample-2.5 {pulses before a garbled time} -body {
    pulses_before $good 1.2 soon
} -returnCodes error -match glob -result {pulses_before: *}

test sample-2.6 {pulses before, without vld} -body {
    pulses_before [dict remove $good vld] 1.2 1e-7
} -returnCodes error -result {pulses_before: no vector vld}

test sample-2.1 {fewer vld pulses than samples asked for} -body {
    sample_record $good 1.2 8 3
} -returnCodes error -result {sample_record: 7 vld pulses after skipping 3, 8 needed}

test sample-1.8 {every pulse after the skipped ones} -body {
    list [llength [dict get [sample_record $good 1.2 all] times]] \
        [lindex [dict get [sample_record $good 1.2 all 3] times] 0]
} -match within -result {10 130e-9 1e-15}

test sample-2.2 {missing vector} -body {
    sample_record [dict remove $good vld] 1.2 4
} -returnCodes error -result {record refused: no vector vld}

test sample-2.7 {no pulse left for all} -body {
    sample_record $good 1.2 all 10
} -returnCodes error -result {sample_record: no vld pulses after skipping 10}

test sample-2.3 {garbled count} -body {
    sample_record $good 1.2 four
} -returnCodes error -result {sample_record: count four, skip 0}

test sample-2.4 {neither set transferring at a sample} -body {
    sample_record [dict replace $good xa [lmap value [dict get $good xa] {expr {0.0}}]] 1.2 4
} -returnCodes error -result {record refused: xa and xb both low at the sample at 70.000 ns}

# ---- held value (review R4) ---------------------------------------------------

# Record of 5 frames with next-stage faults, sampled: the message, or the record.
proc held {faults} {
    catch {sample_record [record $faults] 1.2 10} result
    return $result
}

test held-1.1 {the held value is returned, not vout at the CLK edge 10 mV above it} -body {
    set record [sample_record $good 1.2 6]
    set edge_values [lmap time [dict get $record times] {
        value_at [dict get $good time] [dict get $good vout] $time
    }]
    concat [dict get $record samples] [lmap edge $edge_values held [dict get $record samples] {
        expr {$edge - $held}
    }]
} -match within -result [concat [lmap m {0 1 2 3 4 5} {cases::default_value $m}] \
    {0.01 0.01 0.01 0.01 0.01 0.01} 1e-6]

test held-1.2 {read midway from CONN opening (10 ps) to HOLD closing (510 ps)} -body {
    set record [sample_record $good 1.2 3]
    lmap read [dict get $record read_times] edge [dict get $record times] {
        expr {$read - $edge}
    }
} -match within -result {260e-12 260e-12 260e-12 1e-15}

test held-1.3 {CONN 290 ps after the edge is accepted and the reading follows it} -body {
    set record [held {{connect_late 2 280}}]
    list [expr {[lindex [dict get $record read_times] 4] - [lindex [dict get $record times] 4]}] \
        [expr {[lindex [dict get $record samples] 4] - [cases::default_value 4]}]
} -match within -result {540e-12 0.0 1e-12}

test held-1.4 {HOLD 60 ps after CONN is accepted} -body {
    set record [held {{hold_after 3 60}}]
    list [expr {[lindex [dict get $record read_times] 6] - [lindex [dict get $record times] 6]}] \
        [expr {[lindex [dict get $record samples] 6] - [cases::default_value 6]}]
} -match within -result {40e-12 0.0 1e-12}

test held-1.5 {CONN 290 ps before the edge is accepted} -body {
    set record [held {{connect_late 3 -300}}]
    expr {[lindex [dict get $record read_times] 6] - [lindex [dict get $record times] 6]}
} -match within -result {-40e-12 1e-12}

test held-2.1 {CONN 310 ps after the edge is refused} -body {
    held {{connect_late 2 300}}
} -result {record refused: CONN opens 0 times within 0.300 ns of the CLK edge at 150.000 ns}

test held-2.2 {CONN 310 ps before the edge is refused} -body {
    held {{connect_late 3 -320}}
} -result {record refused: CONN opens 0 times within 0.300 ns of the CLK edge at 190.000 ns}

test held-2.3 {HOLD 40 ps after CONN is refused: break before make} -body {
    held {{hold_after 2 40}}
} -result {record refused: HOLD closes 0.040 ns after CONN opens at 150.010 ns, 0.050 ns needed}

test held-2.4 {HOLD 20 ps before CONN is refused} -body {
    held {{hold_after 3 -20}}
} -result {record refused: HOLD is closed when CONN opens at 190.010 ns}

test held-2.5 {no HOLD in a vld pulse is refused} -body {
    held {{no_hold 1}}
} -result {record refused: HOLD does not close from CONN opening at 110.010 ns to the end of\
    the vld pulse at 112.700 ns}

test held-2.6 {missing vheld, conn or hold} -body {
    lmap name {vheld conn hold} {
        catch {sample_record [dict remove $good $name] 1.2 4} message
        set message
    }
} -result {{record refused: no vector vheld} {record refused: no vector conn}\
    {record refused: no vector hold}}

# ---- record checks ---------------------------------------------------------

test check-1.1 {a good record is accepted} -body {
    check_record $good 1.2 [sample_record $good 1.2 10]
} -result {}

test check-1.2 {a unit that falls twice in a frame (F1)} -body {
    set data [read_wrdata [file join $cases record_double_fall.txt] $record_vectors]
    check_record $data 1.2 [sample_record $data 1.2 10]
} -returnCodes error -result {record refused: bp5 falls 2 times in the frame from 118.850 ns}

test check-1.3 {vld over a set whose unit tracked 3 ns only (F5)} -body {
    set data [read_wrdata [file join $cases record_short_track.txt] $record_vectors]
    check_record $data 1.2 [sample_record $data 1.2 10]
} -returnCodes error -result {record refused: bp2 tracked 3.000 ns before its fall at 130.100 ns\
    (sample at 150.000 ns)}

test check-1.4 {the short track outside the record is not judged} -body {
    set data [read_wrdata [file join $cases record_short_track.txt] $record_vectors]
    check_record $data 1.2 [sample_record $data 1.2 4 6]
} -result {}

test check-2.1 {tracking 6.6 ns passes, 6.4 ns is refused: unit 3 short} -body {
    verdict {{short_track 1 2 6600} {short_track 3 2 6400}}
} -result {record refused: bp3 tracked 6.400 ns before its fall at 135.100 ns\
    (sample at 150.000 ns)}

test check-2.2 {tracking 6.6 ns passes, 6.4 ns is refused: unit 1 short} -body {
    verdict {{short_track 1 2 6400} {short_track 3 2 6600}}
} -result {record refused: bp1 tracked 6.400 ns before its fall at 125.100 ns\
    (sample at 150.000 ns)}

test check-2.3 {a fall 0.9 ns late passes, 1.1 ns late is refused: unit 6 late} -body {
    verdict {{late_fall 2 2 900} {late_fall 6 2 1100}}
} -result {record refused: bp6 falls at 151.200 ns, 150.100 ns expected}

test check-2.4 {a fall 0.9 ns late passes, 1.1 ns late is refused: unit 2 late} -body {
    verdict {{late_fall 2 2 1100} {late_fall 6 2 900}}
} -result {record refused: bp2 falls at 131.200 ns, 130.100 ns expected}

test check-2.5 {a fall 1.1 ns early is refused} -body {
    verdict {{late_fall 4 3 -1100}}
} -result {record refused: bp4 falls at 179.000 ns, 180.100 ns expected}

test check-2.6 {a unit that does not fall in a frame} -body {
    verdict {{no_fall 4 2}}
} -result {record refused: bp4 falls 0 times in the frame from 118.850 ns}

test check-2.7 {a unit that falls twice in the set's last frame} -body {
    verdict {{double_fall 7 4}}
} -result {record refused: bp7 falls 2 times in the frame from 198.850 ns}

test check-3.1 {missing unit vector} -body {
    check_record [dict remove $good bp6] 1.2 [sample_record $good 1.2 4]
} -returnCodes error -result {check_record: no vector bp6}

test check-3.2 {a record that starts before the data} -body {
    set record [sample_record $good 1.2 4]
    dict set record times [lreplace [dict get $record times] 0 0 20e-9]
    check_record $good 1.2 $record
} -returnCodes error -result {record refused: bp0 has no rise before its fall at 0.100 ns}

test check-3.3 {bp0 never falls} -body {
    check_record [dict replace $good bp0 [lrepeat [llength [dict get $good time]] 1.2]] 1.2 \
        [sample_record $good 1.2 4]
} -returnCodes error -result {record refused: bp0 does not fall}

# ---- the first outputs after a reset release -----------------------------------

test reset-1.1 {units from frame 0, bp0 from frame 1: accepted from the first output} -body {
    set data [record reset_start]
    set record [sample_record $data 1.2 9]
    check_record $data 1.2 $record
    list [lindex [dict get $record sets] 0] [lindex [dict get $record times] 0]
} -match glob -result {B 9*e-8}

test reset-1.2 {a unit that falls twice in the first frame is refused} -body {
    verdict {reset_start {double_fall 5 0}}
} -result {record refused: bp5 falls 2 times in the frame from 38.850 ns}

test reset-1.3 {a unit of the first output's set that does not fall is refused} -body {
    verdict {reset_start {no_fall 5 0}}
} -result {record refused: bp5 falls 0 times from 52.700 ns to the sample at 90.000 ns}

# ---- a full 64-sample record -----------------------------------------------

test record-1.1 {64 samples: bin 1 reads 0.2 V, the A/B spur at bin 31 -60 dBc} -body {
    set data [cases::data [cases::signals 34 0 {}]]
    set record [sample_record $data 1.2 64 2]
    check_record $data 1.2 $record
    set bins [dft [dict get $record samples]]
    set gain [complex_gain $bins 1 0.2 [expr {360.0 * 2 / 64}]]
    list [dict get $gain magnitude] [dict get $gain phase_deg] [spur_dbc $bins 1 31]
} -match within -result {1.0 0.0 -60.0 2e-5}

cleanupTests
