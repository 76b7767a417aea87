# ==========================================================================
# latchup.tcl : rule LU.b for each part of N+Activ, by layout/latchup.drc
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]

namespace eval latchup {
    variable rule LU.b
    variable deck [file join $::root layout latchup.drc]
}

# Centres {x y} in um of the rule's markers in the deck's database. The
# database must be complete and list the rule, and each item must be one
# polygon of that rule.
proc latchup::markers {file} {
    variable rule
    set count [flow::drc_violations $file]
    set text [flow::read_report $file]
    if {![regexp "<name>[string map {. \\.} $rule]</name>" $text]} {
        error "$file does not list rule $rule"
    }
    set centres {}
    foreach item [regexp -all -inline {<item>.*?</item>} $text] {
        if {![regexp {<category>'([^']*)'</category>} $item -> category] || $category ne $rule} {
            error "an item of $file is not of rule $rule"
        }
        if {![regexp {<value>polygon: \(([^()<]*)\)</value>} $item -> points]} {
            error "an item of $file is not a polygon"
        }
        set xs {}
        set ys {}
        foreach point [split $points {;/}] {
            set pair [split $point ,]
            lassign $pair x y
            if {[llength $pair] != 2 || ![string is double -strict $x]
                    || ![string is double -strict $y]} {
                error "unparsed point '$point' in $file"
            }
            lappend xs $x
            lappend ys $y
        }
        lappend centres [list \
            [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] \
            [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]]
    }
    if {[llength $centres] != $count} {
        error "$count items in $file but [llength $centres] read"
    }
    return $centres
}

# Run the deck on a cell of a GDS, its database and log in folder, and return
# the markers' centres.
proc latchup::check {gds cell folder} {
    variable deck
    if {[auto_execok klayout] eq ""} {error "klayout is not on the path"}
    if {![file isfile $gds]} {error "no layout $gds"}
    file mkdir $folder
    set report [file normalize [file join $folder $cell.lyrdb]]
    file delete $report
    flow::run "KLayout's latch-up deck" [file join $folder $cell.log] klayout -b -r $deck \
        -rd in_gds=[file normalize $gds] -rd topcell=$cell -rd report=$report
    markers $report
}

proc latchup::main {gds cell} {
    set centres [check $gds $cell [file join $::root build latchup]]
    foreach centre $centres {
        puts [format "latchup: N+Activ farther than 20 um from a substrate tie about (%.2f, %.2f) um" {*}$centre]
    }
    puts "latchup: $cell, [llength $centres] parts of N+Activ farther than 20 um from a substrate tie"
    puts "lu_b_parts = [llength $centres]"
    return [llength $centres]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/latchup.tcl GDS CELL"
        exit 2
    }
    if {[catch {latchup::main {*}$argv} parts]} {
        puts stderr "latchup: $parts"
        exit 1
    }
    exit [expr {$parts > 0}]
}
