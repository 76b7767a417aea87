# ==========================================================================
# speed.test : cost of reading and measuring a 100k-line record
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# 34 frames on a 14 ps grid, paired layout: 26 columns
set long [cases::data [cases::signals 34 0 {}] 14]
set path [file join [temporaryDirectory] record_long.txt]
cases::write $path [cases::wrdata $long paired]

# Tcl commands that a script evaluates, a count that no machine or load changes.
# Reading costs about 9 a line and measuring about 43. A loop that went over the
# whole record once for each line would add about 100,000 a line.
proc commands {script} {
    set start [info cmdcount]
    uplevel 1 $script
    expr {[info cmdcount] - $start}
}

test speed-1.1 {read 13 vectors of about 100k lines in under 20 commands a line} -body {
    set count [commands {set data [read_wrdata $path $record_vectors]}]
    set lines [llength [dict get $data time]]
    puts "speed: read_wrdata $lines lines, 26 columns: $count commands"
    list [expr {$lines > 100000}] [expr {$count < 20 * $lines}]
} -result {1 1}

test speed-1.2 {the file reads back as written} -body {
    set differing [lmap name [concat time $record_vectors] {
        set count 0
        foreach read [dict get $data $name] written [dict get $long $name] {
            if {abs($read - $written) > 1e-6 * max(1, abs($written))} {incr count}
        }
        if {$count} {list $name $count} else continue
    }]
} -result {}

test speed-1.3 {sample record, record checks and spectrum in under 100 commands a line} -body {
    set count [commands {
        set record [sample_record $data 1.2 64 2]
        check_record $data 1.2 $record
        set bins [dft [dict get $record samples]]
        set figures [list [sndr_db $bins 1] [sfdr_db $bins 1] [spur_dbc $bins 1 31]]
    }]
    puts "speed: sample_record, check_record, dft and figures: $count commands"
    list [expr {$count < 100 * [llength [dict get $data time]]}] {*}$figures
} -match within -result {1 60.0 60.0 -60.0 0.01}

removeFile $path
cleanupTests
