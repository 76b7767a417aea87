# ==========================================================================
# wrdata.test : reading ngspice wrdata files
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ---- layouts ---------------------------------------------------------------

test wrdata-1.1 {single-scale file: the scale and the named vectors} -body {
    set data [read_wrdata [file join $cases wrdata_single.txt] {vout clk}]
    concat [dict keys $data] [dict get $data time] [dict get $data vout] [dict get $data clk]
} -result {time vout clk 0.0 1e-9 2e-9 0.0 0.5 1.0 0.0 1.2 0.0}

test wrdata-1.2 {paired file reads as the single-scale one} -body {
    expr {[read_wrdata [file join $cases wrdata_paired.txt] {vout clk}]
        eq [read_wrdata [file join $cases wrdata_single.txt] {vout clk}]}
} -result 1

test wrdata-1.3 {only the named vectors are returned, in the asked order} -body {
    dict keys [read_wrdata [file join $cases wrdata_paired.txt] {clk}]
} -result {time clk}

test wrdata-1.4 {file written by ngspice, scale before each vector} -body {
    set data [read_wrdata [file join $cases ngspice_paired.txt] {vout clk}]
    list [llength [dict get $data time]] [lindex [dict get $data time] 1] \
        [lindex [dict get $data vout] 1] [lindex [dict get $data clk] 1]
} -result {69 3e-13 0.000188495558 0.0072}

test wrdata-1.5 {file written by ngspice with wr_singlescale reads the same} -body {
    expr {[read_wrdata [file join $cases ngspice_single.txt] {vout clk}]
        eq [read_wrdata [file join $cases ngspice_paired.txt] {vout clk}]}
} -result 1

# ---- repeated time stamps ---------------------------------------------------

test wrdata-3.1 {two equal time stamps: the later row stands} -body {
    set data [read_wrdata [file join $cases wrdata_repeated.txt] {vout clk}]
    list [dict get $data time] [dict get $data vout] [dict get $data clk]
} -result {{0.0 1e-9 2e-9} {0.0 0.6 1.0} {0.0 1.1 0.0}}

test wrdata-3.2 {three equal stamps and a pair at the end: the last of each stands} -setup {
    set path [makeFile "time vout\n 0 1\n 1e-9 2\n 1e-9 3\n 1e-9 4\n 2e-9 5\n 3e-9 6\n 3e-9 7\n" equal.txt]
} -body {
    set data [read_wrdata $path {vout}]
    list [dict get $data time] [dict get $data vout]
} -cleanup {
    removeFile equal.txt
} -result {{0.0 1e-9 2e-9 3e-9} {1.0 4.0 5.0 7.0}}

test wrdata-3.3 {equal stamps in the paired layout} -setup {
    set path [makeFile "time vout time clk\n 0 1 0 5\n 1e-9 2 1e-9 6\n 1e-9 3 1e-9 7\n" pair.txt]
} -body {
    set data [read_wrdata $path {vout clk}]
    list [dict get $data time] [dict get $data vout] [dict get $data clk]
} -cleanup {
    removeFile pair.txt
} -result {{0.0 1e-9} {1.0 3.0} {5.0 7.0}}

test wrdata-3.4 {a stamp that falls back after an equal pair is refused} -setup {
    set path [makeFile "time vout\n 0 1\n 2e-9 2\n 2e-9 3\n 1e-9 4\n" back.txt]
} -body {
    read_wrdata $path {vout}
} -cleanup {
    removeFile back.txt
} -returnCodes error -match glob -result {*: time decreasing at line 5}

# ---- refusals --------------------------------------------------------------

test wrdata-2.1 {missing file} -body {
    read_wrdata [file join $cases no_such_file.txt] {vout}
} -returnCodes error -match glob -result {wrdata: cannot read *no_such_file.txt}

test wrdata-2.2 {missing vector} -body {
    read_wrdata [file join $cases wrdata_single.txt] {vout vld}
} -returnCodes error -match glob -result {wrdata: vector vld not in *}

test wrdata-2.3 {file without vector names} -body {
    read_wrdata [file join $cases ngspice_nonames.txt] {vout}
} -returnCodes error -result {wrdata: no header line of vector names (set wr_vecnames)}

test wrdata-2.4 {ragged line} -body {
    read_wrdata [file join $cases wrdata_ragged.txt] {vout}
} -returnCodes error -match glob -result {*: line 3 has 2 columns, 3 expected}

test wrdata-2.5 {non-numeric line} -body {
    read_wrdata [file join $cases wrdata_text.txt] {clk}
} -returnCodes error -match glob -result {*: line 3 is not numeric: *}

test wrdata-2.6 {time decreasing} -body {
    read_wrdata [file join $cases wrdata_backwards.txt] {vout}
} -returnCodes error -match glob -result {*: time decreasing at line 4}

test wrdata-2.7 {repeated scale column that differs from the first} -body {
    read_wrdata [file join $cases wrdata_scales.txt] {vout}
} -returnCodes error -match glob -result {*: scale column 3 differs from the first}

test wrdata-2.8 {vector named twice} -body {
    read_wrdata [file join $cases wrdata_header.txt] {vout}
} -returnCodes error -result {wrdata: vector vout appears twice in the header}

test wrdata-2.9 {header of no wrdata layout} -setup {
    set path [makeFile "time vout clk time\n 0 1 2 0\n" layout.txt]
} -body {
    read_wrdata $path {vout}
} -cleanup {
    removeFile layout.txt
} -returnCodes error -match glob -result {wrdata: header is neither paired nor single-scale: *}

test wrdata-2.10 {header and no data} -setup {
    set path [makeFile "time vout\n" empty.txt]
} -body {
    read_wrdata $path {vout}
} -cleanup {
    removeFile empty.txt
} -returnCodes error -match glob -result {*: no data lines}

test wrdata-2.11 {value beyond double range} -setup {
    set path [makeFile "time vout\n 0 1\n 1e-9 1e500\n" overflow.txt]
} -body {
    read_wrdata $path {vout}
} -cleanup {
    removeFile overflow.txt
} -returnCodes error -match glob -result {*: line 3 is not numeric: *}

test wrdata-2.12 {blank line inside the data} -setup {
    set path [makeFile "time vout\n 0 1\n\n 1e-9 2\n" blank.txt]
} -body {
    read_wrdata $path {vout}
} -cleanup {
    removeFile blank.txt
} -returnCodes error -match glob -result {*: line 3 has 0 columns, 2 expected}

test wrdata-2.13 {two numbers run together} -setup {
    set path [makeFile "time vout clk\n 0 1 2\n 1e-9 1.2.3\n" joined.txt]
} -body {
    read_wrdata $path {vout}
} -cleanup {
    removeFile joined.txt
} -returnCodes error -match glob -result {*: line 3 is not numeric: *}

test wrdata-2.14 {infinity in a column that is not read} -setup {
    set path [makeFile "time vout clk\n 0 1 2\n 1e-9 1 inf\n" infinite.txt]
} -body {
    read_wrdata $path {vout}
} -cleanup {
    removeFile infinite.txt
} -returnCodes error -match glob -result {*: line 3 is not numeric: *}

cleanupTests
