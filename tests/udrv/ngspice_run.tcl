# ==========================================================================
# ngspice_run.tcl : corner decks and batch ngspice runs for own tests
# ==========================================================================

package require Tcl 8.6

namespace eval own_spice {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # corner: MOS, resistor and capacitor sections, VDDD, temperature
    variable corners {
        tt      {mos mos_tt res res_typ cap cap_typ vddd 1.2  temp 27}
        ss_cold {mos mos_ss res res_wcs cap cap_wcs vddd 1.08 temp -40}
        ss_hot  {mos mos_ss res res_wcs cap cap_wcs vddd 1.08 temp 125}
        ff_low  {mos mos_ff res res_bcs cap cap_bcs vddd 1.08 temp 125}
        ss_bcs  {mos mos_ss res res_bcs cap cap_bcs vddd 1.08 temp -40}
        ff_wcs  {mos mos_ff res res_wcs cap cap_wcs vddd 1.32 temp 125}
    }
    variable timeout 300
}

# Scratch folder of this user's own-test runs, emptied of an earlier run of name.
proc own_spice::scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base fas_own_tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Write the kit's .spiceinit, one thread a run, into dir.
proc own_spice::prepare {dir} {
    if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $kit]} {error "no kit .spiceinit at $kit"}
    set channel [open $kit r]
    set text [read $channel]
    close $channel
    set channel [open [file join $dir .spiceinit] w]
    puts -nonewline $channel "$text\nset num_threads=1\n"
    close $channel
}

# Replace exactly one match of pattern in text, or raise an error naming what.
proc own_spice::replace_once {text pattern replacement what} {
    set count [regsub -all -line -- $pattern $text $replacement text]
    if {$count != 1} {error "deck: $what matched $count times, once expected"}
    return $text
}

# Deck text of file set to a corner, with .param values and cell includes made absolute.
proc own_spice::deck {file corner {parameters {}}} {
    variable root
    variable corners
    if {![dict exists $corners $corner]} {error "no corner $corner"}
    set settings [dict get $corners $corner]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set cells [file join $root cells]
    regsub -all -line {^(\.include\s+)\.\./\.\./cells/} $text "\\1$cells/" text
    foreach {kind typical} {mos mos_tt res res_typ cap cap_typ} {
        set text [replace_once $text "^(\\.lib\\s+\\S+\\s+)$typical\$" \
            "\\1[dict get $settings $kind]" "$typical section"]
    }
    set text [replace_once $text {^\.temp\s+\S+$} ".temp [dict get $settings temp]" .temp]
    dict set parameters vddd [dict get $settings vddd]
    dict for {name value} $parameters {
        set text [replace_once $text "^(\\.param\\s.*\\m$name=)\\S+" "\\1$value" \
            "parameter $name"]
    }
    return $text
}

# Write text as name in dir and run it in batch; returns ngspice's output.
proc own_spice::run {dir name text} {
    variable timeout
    if {[auto_execok ngspice] eq ""} {error "no ngspice on the path"}
    if {[auto_execok timeout] eq ""} {error "no timeout command on the path"}
    set channel [open [file join $dir $name] w]
    puts -nonewline $channel $text
    close $channel
    set ::env(PDK) ihp-sg13g2
    set log [file join $dir [file rootname $name].log]
    # ngspice reads .spiceinit from the folder it runs in
    set home [pwd]
    cd $dir
    set failed [catch {
        exec -ignorestderr timeout $timeout ngspice -b $name >& $log
    } message options]
    cd $home
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$failed} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} {error "ngspice timed out after $timeout s ($log)"}
        error "ngspice failed, exit $code: [last_lines $output] ($log)"
    }
    foreach pattern {{(?i)^\s*error\M} {(?i)timestep too small} {(?i)aborted}
            {(?i)^\s*fatal}} {
        if {[regexp -line -- $pattern $output line]} {
            error "ngspice reported '[string trim $line]' ($log)"
        }
    }
    return $output
}

# Last few non-empty lines of text, joined for a message.
proc own_spice::last_lines {text {count 3}} {
    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        string trim $line
    }]
    join [lrange $lines end-[expr {$count - 1}] end] " | "
}

# Figures 'name = number' in output: dict of each name, each found once as a finite number.
proc own_spice::figures {output names} {
    set found [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line -- "^\\s*$name\\s*=.*\$" $output]
        if {[llength $lines] != 1} {
            error "figure $name printed [llength $lines] times, once expected"
        }
        set line [lindex $lines 0]
        if {![regexp -- "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]
                || ![string is double -strict $value]
                || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "unparsed line '[string trim $line]'"
        }
        dict set found $name $value
    }
    return $found
}

# One result line: PASS or FAIL, name, figures and reasons.
proc own_spice::report {name figures reasons} {
    if {[llength $reasons] == 0} {
        puts [string trimright "PASS $name $figures"]
        return 1
    }
    puts [string trimright "FAIL $name $figures [join $reasons {; }]"]
    return 0
}
