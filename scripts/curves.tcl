# ==========================================================================
# curves.tcl : datasheet curves from the recorded runs
# ==========================================================================

namespace eval curves {

    # ---- curves, their tables and columns ----------------------------------------
    # A table's run (commit and date) is read from its own '#' lines, or from
    # the record named beside it when the table carries only its column line.
    variable curves {
        spectrum {
            kind    xy
            table   runs/model_spectrum.dat
            record  runs/model_spectrum.txt
            x       frequency_mhz
            y       {level_dbc "output"}
            source  model
            title   "Output spectrum at tt, 1024 outputs, 200.78125 MHz at 0 dBFS"
            xlabel  "Output frequency (MHz)"
            ylabel  "Level (dBc)"
            style   spectrum
            yrange  {-140 5}
        }
        rejection {
            kind    xy
            table   runs/model_rejection.dat
            record  runs/model_rejection.txt
            x       frequency_mhz
            y       {rejection_db "rejection"}
            source  model
            title   "Rejection against input frequency at tt, 0 dBFS"
            xlabel  "Input frequency (MHz)"
            ylabel  "Passband gain over gain at f (dB)"
            style   linespoints
            yrange  {0 80}
            limit   {30 "rejection_250, rejection_300: at least 30 dB"}
            limit_at {250.78125 300.78125}
        }
        linearity {
            kind    xy
            table   runs/model_linearity.dat
            record  runs/model_linearity.txt
            x       amplitude_dbfs
            y       {sfdr_db "SFDR" sndr_db "SNDR"}
            source  model
            title   "SFDR and SNDR against input amplitude at tt, 200.78125 MHz"
            xlabel  "Input amplitude (dBFS, 0 dBFS = 0.4 Vpp differential)"
            ylabel  "SFDR, SNDR (dB)"
            style   linespoints
            yrange  {0 *}
            limit   {50 "sfdr at 0 dBFS: at least 50 dB"}
            limit_at {0}
        }
        settling {
            kind      settling
            table     runs/settling_tt.txt
            x         time_ns
            y         {vod_mv "output"}
            source    "schematic blocks, extracted core"
            title     "Full-scale transfer at tt, 1.2 V, 27 C"
            tolerance 0.002
            limit_ns  8
        }
    }

    # ---- picture -------------------------------------------------------------------
    variable terminal {pngcairo size 640,400 font "DejaVu Sans,10" noenhanced}
}

# ---- tables ----------------------------------------------------------------------

# Read a whitespace table with one '#' line naming its columns. Returns a dict of
# the named columns' values and the text of the other '#' lines (comments).
proc curves::read_table {path columns} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    set header {}
    set comments {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue
        if {[string index [string trimleft $line] 0] eq "#"} {
            set words [regexp -all -inline {\S+} [string range [string trimleft $line] 1 end]]
            set names_all 1
            foreach column $columns {
                if {$column ni $words} {set names_all 0}
            }
            if {$names_all} {
                if {[llength $header]} {error "$path: two '#' lines name the columns $columns"}
                if {[llength [lsort -unique $words]] != [llength $words]} {
                    error "$path: a column is named twice on line $number"
                }
                set header $words
            } else {
                lappend comments [string trim [string range [string trimleft $line] 1 end]]
            }
            continue
        }
        lappend rows $number $line
    }
    if {![llength $header]} {error "$path: no '#' line names the columns $columns"}

    set values [dict create]
    foreach column $columns {dict set values $column {}}
    foreach {number line} $rows {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path: line $number has [llength $fields] fields, the column line [llength $header]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [catch {expr {abs($field) < 1e300}} finite]
                    || !$finite} {
                error "$path: line $number: '$field' is not a finite number"
            }
        }
        foreach column $columns {
            dict lappend values $column [lindex $fields [lsearch -exact $header $column]]
        }
    }
    set count [llength [dict get $values [lindex $columns 0]]]
    if {$count < 2} {error "$path: $count rows, a curve needs at least two"}
    set previous {}
    foreach value [dict get $values [lindex $columns 0]] {
        if {$previous ne "" && !($value > $previous)} {
            error "$path: [lindex $columns 0] does not rise at $value"
        }
        set previous $value
    }
    dict set values comments $comments
    return $values
}

# The run that made a table: "PATH, commit C, DATE", from comment lines. A
# table or record that says it holds test inputs is marked so.
proc curves::run_of {path comments} {
    set text [join $comments \n]
    if {![regexp {commit ([0-9a-f]{7,40}( with uncommitted changes)?)} $text -> commit]} {
        error "$path names no commit of the run that made it"
    }
    if {![regexp {\d{4}-\d{2}-\d{2}} $text date]} {
        error "$path names no date of the run that made it"
    }
    dict create text "$path, commit $commit, $date" test [regexp -nocase {test input} $text]
}

# ---- gnuplot ---------------------------------------------------------------------

proc curves::quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

proc curves::datablock {name columns values} {
    set block "\$$name << EOD\n"
    set count [llength [dict get $values [lindex $columns 0]]]
    for {set index 0} {$index < $count} {incr index} {
        append block [join [lmap column $columns {lindex [dict get $values $column] $index}]] \n
    }
    append block "EOD\n"
}

# Commands of a curve of one or more columns against x.
proc curves::xy_commands {spec values heading} {
    set names [dict keys [dict get $spec y]]
    set columns [concat [dict get $spec x] $names]
    set commands [datablock data $columns $values]
    append commands "set title [quoted $heading]\n"
    append commands "set xlabel [quoted [dict get $spec xlabel]]\n"
    append commands "set ylabel [quoted [dict get $spec ylabel]]\n"
    append commands "set grid\nset autoscale xfix\n"
    if {[dict size [dict get $spec y]] == 1 && ![dict exists $spec limit]} {
        append commands "unset key\n"
    } else {
        append commands "set key bottom right\n"
    }
    lassign [dict get $spec yrange] bottom top
    append commands "set yrange \[$bottom:$top\]\n"
    set plots {}
    set column 2
    dict for {name label} [dict get $spec y] {
        switch -- [dict get $spec style] {
            spectrum {
                lappend plots "\$data using 1:($bottom):(0):(\$$column - ($bottom)) with vectors nohead lw 1 title [quoted $label]"
            }
            linespoints {
                lappend plots "\$data using 1:$column with linespoints lw 2 pt 7 ps 0.5 title [quoted $label]"
            }
            default {error "unknown style [dict get $spec style]"}
        }
        incr column
    }
    if {[dict exists $spec limit_at]} {
        lassign [dict get $spec limit] level label
        append commands "\$limit << EOD\n"
        foreach x [dict get $spec limit_at] {append commands "$x $level\n"}
        append commands "EOD\n"
        lappend plots "\$limit using 1:2 with points pt 9 ps 2 lc rgb \"red\" title [quoted $label]"
    } elseif {[dict exists $spec limit]} {
        lassign [dict get $spec limit] level label
        lappend plots "$level with lines dt 2 lw 2 lc rgb \"red\" title [quoted $label]"
    }
    append commands "plot [join $plots ", \\\n    "]\n"
}

# Commands of the transfer: the output, and its error against the value at the
# record's end with the settling band, each with the settling limit.
proc curves::settling_commands {spec values heading} {
    set x [dict get $spec x]
    set y [lindex [dict get $spec y] 0]
    set outputs [dict get $values $y]
    set start [lindex $outputs 0]
    set final [lindex $outputs end]
    set band [expr {[dict get $spec tolerance] * abs($final - $start)}]
    if {$band == 0} {error "the output does not move"}
    set limit [dict get $spec limit_ns]
    set percent [expr {[dict get $spec tolerance] * 100}]

    set commands [datablock data [list $x $y] $values]
    append commands "set multiplot title [quoted $heading]\n"
    append commands "set grid\nset key bottom right\n"
    append commands "set xrange \[0:[lindex [dict get $values $x] end]\]\n"
    append commands "set arrow 1 from $limit, graph 0 to $limit, graph 1 nohead dt 2 lw 2 lc rgb \"red\"\n"
    append commands "set label 1 [quoted "limit $limit ns"] at $limit, graph 0.5 offset 0.5,0 tc rgb \"red\"\n"
    append commands "set origin 0,0.42\nset size 1,0.5\nset format x \"\"\nunset xlabel\n"
    append commands "set ylabel [quoted "Output (mV)"]\n"
    append commands "plot \$data using 1:2 with lines lw 2 title [quoted "differential output"]\n"
    append commands "unset label 1\nset origin 0,0\nset size 1,0.47\nset format x \"%g\"\n"
    append commands "set xlabel [quoted "Time from the transfer edge (ns)"]\n"
    append commands "set ylabel [quoted "Error (mV)"]\n"
    append commands "set yrange \[[expr {-5 * $band}]:[expr {5 * $band}]\]\n"
    append commands "plot \$data using 1:(\$2 - ($final)) with lines lw 2 title [quoted "output less its value at the end"], \\\n"
    append commands "    $band with lines dt 3 lw 2 lc rgb \"black\" title [quoted "$percent % of the step"], \\\n"
    append commands "    [expr {-$band}] with lines dt 3 lw 2 lc rgb \"black\" notitle\n"
    append commands "unset multiplot\n"
}

# Draw one curve into folder; returns the picture's path and the run it names.
proc curves::draw {name folder {overrides {}}} {
    variable curves
    variable terminal
    if {![dict exists $curves $name]} {error "no curve $name"}
    set spec [dict merge [dict get $curves $name] $overrides]
    set columns [concat [dict get $spec x] [dict keys [dict get $spec y]]]
    set values [read_table [dict get $spec table] $columns]
    set comments [dict get $values comments]
    set origin [dict get $spec table]
    if {[dict exists $spec record] && ![regexp {commit [0-9a-f]{7}} [join $comments]]} {
        set origin [dict get $spec record]
        if {![file readable $origin]} {error "cannot read $origin, the record of [dict get $spec table]"}
        set channel [open $origin]
        set comments [split [read $channel] \n]
        close $channel
    }
    set run [run_of $origin $comments]
    if {[dict get $run test] && [file normalize $folder] eq [file normalize [file join $::root doc]]} {
        error "[dict get $spec table] holds test inputs; its curve is not drawn into doc/"
    }
    set heading "[dict get $spec title]\n[dict get $spec source]: [dict get $run text]"

    switch -- [dict get $spec kind] {
        xy {set body [xy_commands $spec $values $heading]}
        settling {set body [settling_commands $spec $values $heading]}
        default {error "unknown kind [dict get $spec kind]"}
    }
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian gnuplot-nox; make curves installs it as root)"
    }
    file mkdir $folder [file join $::root build curves]
    set picture [file join $folder curve_$name.png]
    set partial $picture.partial
    set script [file join $::root build curves $name.gp]
    set channel [open $script w]
    puts $channel "set terminal $terminal"
    puts $channel "set output [quoted $partial]"
    puts -nonewline $channel $body
    puts $channel "unset output"
    close $channel
    file delete $partial
    if {[catch {exec gnuplot $script 2>@1} message]} {
        file delete $partial
        error "gnuplot failed on $script: $message"
    }
    if {![file exists $partial] || [file size $partial] == 0} {
        error "gnuplot wrote no picture from $script"
    }
    file rename -force $partial $picture
    list $picture [dict get $run text]
}

# ---- command line ------------------------------------------------------------------
proc curves::main {arguments} {
    variable curves
    cd $::root
    set folder doc
    set overrides [dict create]
    set names {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -out {set arguments [lassign $arguments folder]}
            -table - -record {
                set arguments [lassign $arguments pair]
                if {![regexp {^([^=]+)=(.+)$} $pair -> name path]} {
                    puts stderr "curves: $argument takes NAME=PATH, not '$pair'"
                    exit 2
                }
                dict set overrides $name [string range $argument 1 end] $path
            }
            default {lappend names $argument}
        }
    }
    if {![llength $names]} {set names [dict keys $curves]}

    set failed 0
    foreach name $names {
        set own [expr {[dict exists $overrides $name] ? [dict get $overrides $name] : {}}]
        if {[catch {draw $name $folder $own} result]} {
            puts stderr "curves: $name: $result"
            incr failed
        } else {
            puts "curves: $name: [lindex $result 0] from [lindex $result 1]"
        }
    }
    if {$failed} {
        puts stderr "curves: $failed of [llength $names] curves not drawn"
        exit 1
    }
}

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    curves::main $argv
}
