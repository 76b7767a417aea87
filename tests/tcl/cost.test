# ==========================================================================
# cost.test : the cost of a run from its ngspice log
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Text of an ngspice log as the whole-circuit decks leave it, progress
# lines ending in carriage returns; changes maps one line to another.
proc log_text {{changes {}}} {
    set text [join {
        ""
        "Note: No compatibility mode selected!"
        ""
        "Circuit: * run at tt, 1.2 v, 27 c"
        ""
        "Operating point simulation skipped by 'uic',"
        "  now using transient initial conditions."
        "Reference value :  1.00000e-09\rReference value :  2.00000e-09\r"
        "No. of Data Rows : 55951"
        "Total iterations = 209724"
        ""
        "Transient timepoints = 55951"
        "ngspice_cpu_ticks 35420 180 100"
        ""
        "Circuit Inventory"
        ""
        "Resistor: 120"
        "Capacitor: 310"
        "Vsource: 7"
        "PSP103VA: 352"
        "BSIM4: 8"
        "Switch: 4"
        "d_and: 1"
        ""
        "Note: Simulation executed from .control section "
    } \n]
    string map $changes $text
}

# Cost of a log with changes over 1.67 us, or the error.
proc cost {{changes {}} {duration 1.67e-6}} {
    set path [makeFile [log_text $changes] run.log]
    catch {run_cost $path $duration} result
    removeFile run.log
    return $result
}

# ---- known answer -----------------------------------------------------------------

test cost-1.1 {iterations, points, MOS of every MOS type, CPU seconds, evaluations per us} -body {
    set result [cost]
    lmap name {newton_iterations time_points mos_count cpu_s evals_per_us_m} {
        dict get $result $name
    }
} -match within -result [list 209724 55951 360 356.0 [expr {209724 * 360 / 1.67 / 1e6}] 1e-9]

test cost-1.2 {evaluations per us halve over twice the simulated time} -body {
    dict get [cost {} 3.34e-6] evals_per_us_m
} -match within -result [list [expr {209724 * 360 / 3.34 / 1e6}] 1e-9]

test cost-1.3 {the CPU line behind a progress line's carriage return} -body {
    dict get [cost [list "\nngspice_cpu_ticks" "\rReference value : 3e-9\rngspice_cpu_ticks"]] cpu_s
} -match within -result {356.0 1e-9}

test cost-1.4 {ticks of another rate} -body {
    dict get [cost {"180 100" "180 1000"}] cpu_s
} -match within -result {35.6 1e-9}

# ---- refusals ----------------------------------------------------------------------

test cost-2.1 {no iterations line} -body {
    cost {"Total iterations = 209724\n" ""}
} -result {run_cost: */run.log: 0 lines of newton_iterations, one expected} -match glob

test cost-2.2 {an iterations line twice} -body {
    cost {"Total iterations = 209724\n" "Total iterations = 209724\nTotal iterations = 3\n"}
} -match glob -result {run_cost: */run.log: 2 lines of newton_iterations, one expected}

test cost-2.3 {a garbled time-point line} -body {
    cost {"Transient timepoints = 55951" "Transient timepoints = many"}
} -match glob -result {run_cost: */run.log: 0 lines of time_points, one expected}

test cost-2.4 {no CPU ticks: /proc unread} -body {
    cost {"ngspice_cpu_ticks 35420 180 100" "ngspice_cpu_ticks"}
} -match glob -result {run_cost: */run.log: 0 lines of cpu, one expected}

test cost-2.5 {no inventory} -body {
    cost {"Circuit Inventory" ""}
} -match glob -result {run_cost: */run.log: 0 circuit inventories, one expected}

test cost-2.6 {an inventory without MOS transistors} -body {
    cost {"PSP103VA: 352" "Diode: 352" "BSIM4: 8" "Inductor: 8"}
} -match glob -result {run_cost: */run.log: no MOS transistors in the inventory}

test cost-2.7 {a garbled inventory line} -body {
    cost {"PSP103VA: 352" "PSP103VA: many"}
} -match glob -result {run_cost: */run.log: inventory line 'PSP103VA: many'}

test cost-2.8 {no log} -body {
    run_cost [file join [temporaryDirectory] no_such.log] 1.67e-6
} -returnCodes error -match glob -result {run_cost: cannot read *no_such.log}

test cost-2.9 {no simulated time} -body {
    list [cost {} 0] [cost {} later]
} -match glob -result {{run_cost: simulated time 0 s} {run_cost: not a list of finite numbers*}}

# ---- printed lines -------------------------------------------------------------------

test cost-3.1 {the five cost figures as name = value lines} -body {
    set path [makeFile [log_text] run.log]
    set lines [cost_lines $path 1.67e-6]
    removeFile run.log
    set lines
} -result "newton_iterations = 209724\ntime_points = 55951\nmos_count = 360\ncpu_s = 356.0\nevals_per_us_m = 45.21"

test cost-3.2 {a log without its cost lines fails} -body {
    set path [makeFile [log_text {"Total iterations = 209724" ""}] run.log]
    catch {cost_lines $path 1.67e-6} result
    removeFile run.log
    set result
} -match glob -result {run_cost: *0 lines of newton_iterations, one expected}

cleanupTests
