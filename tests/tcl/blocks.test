# ==========================================================================
# blocks.test : block runs and model parameters
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
package require fas_blocks

set pi [expr {acos(-1)}]

# Times from 0 to end in steps, in seconds.
proc grid {end step} {
    set times {}
    for {set index 0} {$index <= round($end / $step)} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}
set times [grid 20e-9 10e-12]

# Step from 0 to height at 1 ns, settling with tau; a dip of depth at 1 ns
# that recovers with tau on a level.
proc step {times height tau} {
    lmap time $times {expr {$time < 1e-9 ? 0.0 : $height * (1 - exp(-($time - 1e-9) / $tau))}}
}
proc dip {times level depth tau} {
    lmap time $times {expr {$time < 1e-9 ? $level : $level - $depth * exp(-($time - 1e-9) / $tau)}}
}

# ---- decay_tau ---------------------------------------------------------------

proc decay_tau_ns {values} {
    expr {[fas_blocks::decay_tau $::times $values 1e-9 20e-9 0.2 0.005] * 1e9}
}

test blocks-1.1 {a first-order step gives its tau} -body {
    decay_tau_ns [step $times 0.2 0.9e-9]
} -match within -result {0.9 1e-6}

test blocks-1.2 {a falling step gives the same tau} -body {
    decay_tau_ns [step $times -0.2 0.9e-9]
} -match within -result {0.9 1e-6}

test blocks-1.3 {a dip that recovers gives its tau} -body {
    expr {[fas_blocks::decay_tau $times [dip $times 0.2 0.04 29e-12] 0.99e-9 2e-9] * 1e12}
} -match within -result {29 0.01}

test blocks-1.4 {half the tau is told apart} -body {
    decay_tau_ns [step $times 0.2 0.45e-9]
} -match within -result {0.45 1e-6}

test blocks-1.5 {no decay in the window fails} -body {
    fas_blocks::decay_tau $times [lrepeat [llength $times] 0.1] 0 5e-9
} -returnCodes error -match glob -result {*no decay*}

test blocks-1.6 {a window that ends before it starts fails} -body {
    fas_blocks::decay_tau $times [step $times 0.2 0.9e-9] 5e-9 1e-9
} -returnCodes error -match glob -result {*window*}

test blocks-1.7 {a window too short for five points fails} -body {
    fas_blocks::decay_tau $times [step $times 0.2 0.9e-9] 1e-9 1.03e-9
} -returnCodes error -match glob -result {*5 needed*}

# ---- peak_slope -------------------------------------------------------------------

test blocks-2.1 {a ramp of 0.3 V/ns} -body {
    set ramp [lmap time $times {expr {min(0.2, max(0.0, ($time - 1e-9) * 0.3e9))}}]
    expr {[fas_blocks::peak_slope $times $ramp 0 10e-9] * 1e-9}
} -match within -result {0.3 1e-9}

test blocks-2.2 {a falling ramp has the same slope} -body {
    set ramp [lmap time $times {expr {-min(0.2, max(0.0, ($time - 1e-9) * 0.3e9))}}]
    expr {[fas_blocks::peak_slope $times $ramp 0 10e-9] * 1e-9}
} -match within -result {0.3 1e-9}

test blocks-2.3 {an empty window fails} -body {
    fas_blocks::peak_slope $times [step $times 0.2 1e-9] 20e-9 30e-9
} -returnCodes error -match glob -result {*fewer than two points*}

# ---- gain_error ---------------------------------------------------------------------

test blocks-3.1 {1 % lost at full scale, with an offset} -body {
    fas_blocks::gain_error 0.001 [expr {0.001 + 0.05 * 0.96}] [expr {0.001 + 0.2 * 0.96 * 0.99}] 0.05 0.2
} -match within -result {0.01 1e-12}

test blocks-3.2 {a gain that grows at full scale is negative} -body {
    fas_blocks::gain_error 0 0.05 0.202 0.05 0.2
} -match within -result {-0.01 1e-12}

test blocks-3.3 {no small output fails} -body {
    fas_blocks::gain_error 0.001 0.001 0.2 0.05 0.2
} -returnCodes error -match glob -result {gain_error:*}

# ---- unit_parameters --------------------------------------------------------------------

# Gain {re im} of a unit of weight w sampling at t (from its slot) through tau.
proc unit_gain {weight instant tau frequency unit} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set angle [expr {$omega * ($unit * 5e-9 + $instant) - atan($omega * $tau)}]
    set magnitude [expr {$weight / hypot(1, $omega * $tau)}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

test blocks-4.1 {weight and instant come back through the tracking lag} -body {
    set result [fas_blocks::unit_parameters [unit_gain 0.245 10e-12 29e-12 200.78125e6 2] \
        200.78125e6 29e-12 2]
    list [dict get $result weight] [expr {[dict get $result instant] * 1e12}]
} -match within -result {0.245 10 1e-9}

test blocks-4.2 {an early instant keeps its sign} -body {
    set result [fas_blocks::unit_parameters [unit_gain 0.24 -7e-12 29e-12 200.78125e6 5] \
        200.78125e6 29e-12 5]
    expr {[dict get $result instant] * 1e12}
} -match within -result {-7 1e-9}

test blocks-4.3 {without tau the lag stays in the instant} -body {
    set result [fas_blocks::unit_parameters [unit_gain 0.24 10e-12 29e-12 200.78125e6 0] \
        200.78125e6 0 0]
    expr {[dict get $result instant] * 1e12}
} -match within -result [list [expr {10 - atan(2 * $pi * 200.78125e6 * 29e-12) / (2 * $pi * 200.78125e6) * 1e12}] 1e-9]

test blocks-4.4 {a negative tau fails} -body {
    fas_blocks::unit_parameters {0.2 0.1} 200.78125e6 -1e-12 0
} -returnCodes error -match glob -result {unit_parameters:*}

# ---- logs and echoed figures ---------------------------------------------------------------

proc log_file {text} {
    set path [makeFile $text blocks.log]
    return $path
}

test blocks-5.1 {a clean log passes and an echoed figure is read} -body {
    set text [fas_blocks::check_log [log_file "Doing analysis at TEMP = 27.0\nvn_nv = 57.0777\n"]]
    fas_blocks::echoed $text vn_nv
} -result 57.0777

test blocks-5.2 {a timestep error fails} -body {
    fas_blocks::check_log [log_file "Doing analysis at TEMP = 27.0\nError: Timestep too small\n"]
} -returnCodes error -match glob -result {*Timestep too small*}

test blocks-5.3 {a failed measure fails} -body {
    fas_blocks::check_log [log_file "Doing analysis at TEMP = 27.0\nmeas tran vod_final failed!\n"]
} -returnCodes error -match glob -result {*failed!*}

test blocks-5.4 {a log that ran no analysis fails} -body {
    fas_blocks::check_log [log_file "Circuit: core\n"]
} -returnCodes error -match glob -result {*no analysis*}

test blocks-5.5 {a missing log fails} -body {
    fas_blocks::check_log /nonexistent/run.log
} -returnCodes error -match glob -result {*cannot read*}

test blocks-5.6 {a figure echoed twice fails} -body {
    fas_blocks::echoed "vn_nv = 1\nvn_nv = 2\n" vn_nv
} -returnCodes error -match glob -result {*2 lines*}

test blocks-5.7 {a garbled figure fails} -body {
    fas_blocks::echoed "vn_nv = 5x7\n" vn_nv
} -returnCodes error -match glob -result {*}

# ---- command decks ----------------------------------------------------------------------------

test blocks-6.1 {cells and models dropped, includes inlined, header before control} -setup {
    set folder [makeDirectory deck]
    makeDirectory deck/cells
    makeFile ".subckt fas_ota a b\n.ends\n" deck/cells/fas_ota.sp
    makeFile ".subckt fas_top a b\nX1 a b fas_ota\n.ends\n.end\n" deck/cells/fas_top.sp
    makeDirectory deck/benches
    makeFile "* title\n.lib cornerMOSlv.lib mos_tt\n.include ../cells/fas_ota.sp\n.include ../cells/fas_top.sp\n.param vdd=1.2\n.control\nrun\n.endc\n.end\n" deck/benches/deck.sp
} -body {
    set text [fas_blocks::command_deck [file join $folder benches deck.sp] {fas_ota} /h/header.spice \
        /h/cells.spice $folder $folder {vstep 0.05}]
    set lines [split [string trim $text] \n]
    list [lsearch -all -regexp $lines {^\.lib}] [lsearch -all -regexp $lines {fas_ota a b$}] \
        [lsearch -regexp $lines {^\.subckt fas_top}] [llength [lsearch -all -regexp $lines {^\.end$}]] \
        [expr {[lsearch -exact $lines {.param vstep=0.05}] > [lsearch -exact $lines {.include "/h/header.spice"}]}] \
        [expr {[lsearch -exact $lines {.include "/h/header.spice"}] < [lsearch -exact $lines .control]}] \
        [expr {[lsearch -exact $lines {.param vdd=1.2}] < [lsearch -exact $lines {.include "/h/header.spice"}]}]
} -cleanup {
    removeDirectory deck
} -result {{} {} 1 1 1 1 1}

test blocks-6.2 {a deck without .control fails} -setup {
    set folder [makeDirectory deck]
    makeFile "* title\nR1 a 0 1\n.end\n" deck/plain.sp
} -body {
    fas_blocks::command_deck [file join $folder plain.sp] {} h n $folder $folder
} -cleanup {
    removeDirectory deck
} -returnCodes error -match glob -result {*no .control*}

test blocks-6.3 {a missing include fails} -setup {
    set folder [makeDirectory deck]
    makeFile "* title\n.include gone.sp\n.control\n.endc\n.end\n" deck/broken.sp
} -body {
    fas_blocks::command_deck [file join $folder broken.sp] {} h n $folder $folder
} -cleanup {
    removeDirectory deck
} -returnCodes error -match glob -result {*cannot read*}

# ---- netlist_cells -------------------------------------------------------------

set netlist [makeFile [join {
    "* cells of a bench"
    ".subckt fas_ota INP INN OUTP OUTN VCTRL VBP VBPC VBNC VBN VDDA VSS"
    ".ends"
    ".SUBCKT sg13g2_inv_1 A Y VDD VSS"
    ".ends"
    "  .subckt fas_core INP INN SUMP SUMN"
    ".ends"
    "* .subckt fas_bias in a comment"
    ".subckt fas_ota INP INN OUTP OUTN VCTRL VBP VBPC VBNC VBN VDDA VSS"
} \n] cells_netlist.spice]

test blocks-9.1 {the project's cells of a netlist, in order, once each} -body {
    fas_blocks::netlist_cells $netlist $root
} -result {fas_ota fas_core}

test blocks-9.2 {a netlist of kit cells alone fails} -body {
    fas_blocks::netlist_cells [makeFile ".subckt sg13g2_inv_1 A Y VDD VSS\n.ends" kit_netlist.spice] $root
} -returnCodes error -match glob -result {netlist_cells: *kit_netlist.spice defines no cell of *cells}

test blocks-9.3 {no netlist file} -body {
    fas_blocks::netlist_cells [file join [temporaryDirectory] none.spice] $root
} -returnCodes error -match glob -result {netlist_cells: cannot read *none.spice}

cleanupTests
