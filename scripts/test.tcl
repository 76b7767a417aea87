# ==========================================================================
# test.tcl : every test of the project, then the sign-off run
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set suites_passed 0
set suites_failed 0

proc verdict {name ok text} {
    puts "test: $name [expr {$ok ? "passed" : "FAILED"}]$text"
    if {$ok} {incr ::suites_passed} else {incr ::suites_failed}
}

# Run a command, echo its output, and return {exit-status output}.
proc run {args} {
    set channel [open |[list {*}$args 2>@1] r]
    set output ""
    while {[gets $channel line] >= 0} {
        puts $line
        append output $line \n
    }
    set status [catch {close $channel}]
    list $status $output
}

# ---- tools ---------------------------------------------------------------------
foreach tool {tclsh ngspice iverilog signoff} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "test: $tool is not on the path"
        exit 1
    }
}

# ---- the sequencer as the kit's cells, for the power bench ---------------------------
# ORFS takes minutes on one core, so it runs beside the suites up to the sampler's sign-off
file mkdir build
file delete build/seq_cells.status
exec sh -c {make seq_cells > build/seq_cells.log 2>&1; echo $? > build/seq_cells.status} &

# ---- measurement library -----------------------------------------------------------
lassign [run tclsh tests/tcl/all.tcl] status output
verdict measurements [expr {$status == 0}] ""

# ---- own tests, against the listed misses -------------------------------------------
# A failing case is a listed miss when signoff/pending holds own:CASE. Any other
# failure, and a listed case that passes, fails the suite.
set listed {}
foreach line [split [read [set file [open signoff/pending]]][close $file] \n] {
    if {[regexp {^own:(\S+)\s+(.*)$} $line -> case reason]} {dict set listed $case $reason}
}
lassign [run tclsh tests/run_own.tcl] status output
set failures {}
set passes {}
foreach line [split $output \n] {
    if {[regexp {^FAIL (\S+)} $line -> case]} {lappend failures $case}
    if {[regexp {^PASS (\S+)} $line -> case]} {lappend passes $case}
}
set unlisted [lmap case $failures {expr {[dict exists $listed $case] ? [continue] : $case}}]
set stale [lmap case $passes {expr {[dict exists $listed $case] ? $case : [continue]}}]
set ok [expr {[llength $passes] > 0 && [llength $unlisted] == 0 && [llength $stale] == 0}]
set text ": [llength $passes] passed, [llength $failures] listed misses"
if {[llength $unlisted]} {append text ", not listed: [join $unlisted {, }]"}
if {[llength $stale]} {append text ", listed but passing: [join $stale {, }]"}
if {[llength $passes] + [llength $failures] == 0} {append text ", no case ran"}
verdict own $ok $text

# ---- rule LU.b for each part of N+Activ in the drawn core ---------------------------
# signoff's drc runs the kit's deck, whose LU.b flags an N+Activ shape only when no
# part of it lies within 20 um of a substrate tie
lassign [run tclsh scripts/latchup.tcl build/layout/fas_core.gds fas_core] status output
verdict latch-up [expr {$status == 0 && [regexp -line {^lu_b_parts = 0$} $output]}] ""

# ---- sign-off, each configuration whole ------------------------------------------------
# Twice as many runs as cores. Signoff starts runs in the order of the rows, and the
# power run, the longest, comes after twelve runs of conv and alias and thirteen short
# ones; with fewer slots it would start only when a conv run ends
set jobs [expr {[exec nproc] * 2}]
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    if {[file tail $config] eq "sampler.toml"} {
        # at most two hours; a build still running then fails the suite
        for {set polls 0} {$polls < 7200} {incr polls} {
            if {[file exists build/seq_cells.status] && [file size build/seq_cells.status] > 0} break
            after 1000
        }
        set status "not finished"
        if {[file exists build/seq_cells.status]} {
            set status [string trim [read [set file [open build/seq_cells.status]]][close $file]]
        }
        set ok [expr {$status eq "0" && [file exists build/seq/fas_seq_cells.sp] && [file size build/seq/fas_seq_cells.sp] > 0}]
        verdict "sequencer cells" $ok [expr {$ok ? "" : ": make seq_cells status $status, see build/seq_cells.log"}]
    }
    lassign [run signoff run $config -j $jobs] status output
    set last [lindex [split [string trim $output] \n] end]
    set ok [expr {$status == 0 && [regexp {^SIGNOFF (PASS|OPEN)} $last]}]
    verdict "signoff [file rootname [file tail $config]]" $ok ": $last"
}

# ---- open items --------------------------------------------------------------------
puts "\nOpen items (signoff/pending):"
puts [string trimright [read [set file [open signoff/pending]]][close $file]]

puts "\ntest: $suites_passed passed, $suites_failed failed"
exit [expr {$suites_failed > 0}]
