# ==========================================================================
# run_ron.tcl : on-resistance of every switch type against its budget
# ==========================================================================

fconfigure stdout -buffering line
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tests udrv ngspice_run.tcl]

# ---- switches: cell, instance, node voltages, budget in ohm -------------------------
set devices {
    input         fas_core XMIP0 {0.15 0.25 0.35} 40
    bottom_plate  fas_core XMBP0 {0.15}           100
    left_hold     fas_core XMHP0 {0.15 0.35}      450
    transfer_sum  fas_core XMTP0 {0.15}           450
    sum_reset     fas_core XMRP  {0.15}           450
    cmfb_plain    fas_cmfb XS2P  {0.45 0.55}      17000
}
# cmfb_plain: ten time constants on a 30 fF refresh capacitor in the 5 ns reset phase
# every fas_bsw instance of these cells, one case per set of sizes
set bootstrapped_cells {fas_cmfb fas_top}
set bootstrapped_nodes {0.45 0.7}
set bootstrapped_budget 1000
# the crossings run other corners: tclsh tests/ron/run_ron.tcl ff_low ss_bcs
set corners [expr {[llength $argv] ? $argv : {ss_cold ss_hot}}]
# current through a switch at its budget
set test_current 10e-6
set passed 0
set failed 0

# Count one result.
proc tally {ok} {
    if {$ok} {incr ::passed} else {incr ::failed}
}

# Instance lines of a cell file with continuations joined: dict of name to tokens.
proc instances {cell} {
    set path [file join $::root cells $cell.sp]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^[Xx]\S*\s} $line]} {
            dict set found [lindex $line 0] [regexp -all -inline {\S+} $line]
        }
    }
    return $found
}

# Subcircuit ron_switch (A B G) around a MOS instance of a cell: drain B, gate G, source A.
proc mos_switch {cell instance} {
    set lines [instances $cell]
    if {![dict exists $lines $instance]} {error "no instance $instance in cells/$cell.sp"}
    set tokens [dict get $lines $instance]
    lassign $tokens name drain gate source bulk model
    if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
        error "$instance in cells/$cell.sp is a $model, not a kit MOS"
    }
    if {$bulk ne "VSS" || $model ne "sg13_lv_nmos"} {
        error "$instance in cells/$cell.sp: an NMOS on VSS expected, $model on $bulk"
    }
    set parameters [lrange $tokens 6 end]
    return ".subckt ron_switch A B G\n$name B G A 0 $model [join $parameters]\n.ends\n"
}

# Every fas_bsw instance of cells: dict of its sizes to the instances that share them.
proc bootstrapped_switches {cells} {
    set found [dict create]
    foreach cell $cells {
        dict for {name tokens} [instances $cell] {
            if {[lindex $tokens 6] ne "fas_bsw"} continue
            dict lappend found [lrange $tokens 7 end] $cell.$name
        }
    }
    if {[dict size $found] == 0} {error "no fas_bsw instance in $cells"}
    return $found
}

# Subcircuit ron_switch (A B EN VDDD) around a fas_bsw with sizes.
proc bootstrapped_switch {sizes} {
    return ".subckt ron_switch A B EN VDDD\nXSW A B EN VDDD 0 fas_bsw [join $sizes]\n.ends\n"
}

# Ron of one run: deck file, corner, switch subcircuit text, node voltage, test voltage.
proc ron {name deck corner switch vnode vtest} {
    set dir [own_spice::scratch ron/$name]
    own_spice::prepare $dir
    set channel [open [file join $dir switch.sp] w]
    puts -nonewline $channel "* switch.sp : device under test of $name\n$switch"
    close $channel
    set output [own_spice::run $dir [file tail $deck] [own_spice::deck $deck $corner \
        [dict create vnode $vnode vtest $vtest]]]
    set ron [dict get [own_spice::figures $output ron] ron]
    if {!($ron > 0)} {error "ron $ron: the switch conducts backwards or not at all"}
    return $ron
}

# One case: every node voltage against the budget; prints its line, label first.
proc judge {name deck corner switch nodes budget {label ""}} {
    set figures [expr {$label eq "" ? {} : [list $label]}]
    set reasons {}
    set vtest [expr {$::test_current * $budget}]
    foreach vnode $nodes {
        if {[catch {ron $name.${vnode}V $deck $corner $switch $vnode $vtest} value]} {
            lappend figures ron_${vnode}V=-
            lappend reasons "at $vnode V: $value"
            continue
        }
        lappend figures [format "ron_%sV=%.1f" $vnode $value]
        if {!($value <= $budget)} {
            lappend reasons [format "%.1f ohm at %s V over the %s ohm budget" $value $vnode $budget]
        }
    }
    tally [own_spice::report $name "[join $figures] budget=$budget" $reasons]
}

# ---- the measurement's own known answers --------------------------------------------
set resistor ".subckt ron_switch A B G\nRSW B A 40\n.ends\n"
# switched conductance: off before EN, then 200 ohm rising 100 ohm a ns: 400 ohm at 2 ns
set ramp ".subckt ron_switch A B EN VDDD\nBSW B A I = v(B,A) * (v(EN) > 0.3 ?\
    1 / (200 + 100e9 * (time - 1.025e-9)) : 1e-12)\n.ends\n"
set broken ".subckt ron_switch A B G\nXSW B G A 0 nokit w=1u l=0.13u\n.ends\n"
foreach {name deck switch expected} [list \
        resistor [file join $here ron_dc.sp] $resistor 40.0 \
        ramp [file join $here ron_bsw.sp] $ramp 400.0] {
    if {[catch {ron check.$name $deck ss_cold $switch 0.35 1e-3} value]} {
        tally [own_spice::report ron.check.$name "" [list $value]]
    } else {
        set reasons [expr {abs($value - $expected) <= 0.01 * $expected ? {}
            : [list "$expected ohm expected"]}]
        tally [own_spice::report ron.check.$name [format "ron=%.2f" $value] $reasons]
    }
}
# a device of no kit model must fail, as must a garbled or repeated figure
if {![catch {ron check.broken [file join $here ron_dc.sp] ss_cold $broken 0.35 1e-3} message]} {
    set reasons [list "a switch of no kit model gave a figure"]
} elseif {![regexp {^ngspice (failed|reported)} $message]} {
    set reasons [list "not refused by ngspice: $message"]
} else {
    set reasons {}
}
tally [own_spice::report ron.check.broken_model "" $reasons]
foreach {name output} {garbled "ron = 4.1.0" repeated "ron = 40\nron = 41" missing "on = 40"} {
    set reasons [expr {[catch {own_spice::figures $output ron}] ? {}
        : [list "'$output' was read"]}]
    tally [own_spice::report ron.check.$name "" $reasons]
}

# ---- the switches ----------------------------------------------------------------------
foreach corner $corners {
    foreach {type cell instance nodes budget} $devices {
        set name ron.$corner.$type.$cell.$instance
        if {[catch {mos_switch $cell $instance} switch]} {
            tally [own_spice::report $name "" [list $switch]]
            continue
        }
        judge $name [file join $here ron_dc.sp] $corner $switch $nodes $budget
    }
    if {[catch {bootstrapped_switches $bootstrapped_cells} groups]} {
        tally [own_spice::report ron.$corner.bootstrapped "" [list $groups]]
        continue
    }
    dict for {sizes users} $groups {
        set first [lindex $users 0]
        set name ron.$corner.bootstrapped.$first
        set sizes_text [expr {[llength $sizes] ? [join $sizes ,] : "cell_defaults"}]
        set label "sizes=$sizes_text instances=[llength $users]"
        judge $name [file join $here ron_bsw.sp] $corner [bootstrapped_switch $sizes] \
            $bootstrapped_nodes $bootstrapped_budget $label
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
