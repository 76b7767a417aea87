# ==========================================================================
# speed.test : a whole-circuit record of about 100k lines in a few seconds
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# 34 frames on a 14 ps grid, paired layout: 26 columns
set long [cases::data [cases::signals 34 0 {}] 14]
set path [file join [temporaryDirectory] record_long.txt]
cases::write $path [cases::wrdata $long paired]

# Seconds that a script takes.
proc seconds {script} {
    set start [clock milliseconds]
    uplevel 1 $script
    expr {([clock milliseconds] - $start) / 1000.0}
}

test speed-1.1 {read 13 vectors of about 100k lines in under 5 s} -body {
    set took [seconds {set data [read_wrdata $path $record_vectors]}]
    puts "speed: read_wrdata [llength [dict get $data time]] lines, 26 columns: $took s"
    list [expr {[llength [dict get $data time]] > 100000}] [expr {$took < 5}]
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

test speed-1.3 {sample record, record checks and spectrum in under 5 s} -body {
    set took [seconds {
        set record [sample_record $data 1.2 64 2]
        check_record $data 1.2 $record
        set bins [dft [dict get $record samples]]
        set figures [list [sndr_db $bins 1] [sfdr_db $bins 1] [spur_dbc $bins 1 31]]
    }]
    puts "speed: sample_record, check_record, dft and figures: $took s"
    list [expr {$took < 5}] {*}$figures
} -match within -result {1 60.0 60.0 -60.0 0.01}

removeFile $path
cleanupTests
