# ==========================================================================
# fas_blocks.tcl : block runs and model parameters of the sampler
# ==========================================================================

package require Tcl 8.6
package require fas_measure
package require fas_taps
package provide fas_blocks 1.0

namespace eval fas_blocks {
    namespace export command_deck check_log unit_parameters decay_tau peak_slope \
        gain_error echoed netlist_cells

    # lines of an ngspice log that void a run
    variable failure {^\s*(Error|ERROR|Fatal|FATAL)\y(?!\s*=)|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|failed!|no such vector|Unable to open|^Undefined parameter|Too (few|many) parameters for subcircuit}

    # ngspice loses track of a parameter defined twice unless more follow, so a
    # deck whose own defaults the header overrides gets these spare ones after it
    variable spare_count 100
}

# ---- decks -------------------------------------------------------------------

# Text of a bench deck for a command bench's own run in folder: its model
# lines dropped, its includes inlined, the listed cells' schematics dropped
# (the netlist file holds them), and the header and netlist included before
# .control so that the corner's parameters, and then the given ones (a dict),
# follow the deck's defaults. A
# d_cosim path under $ROOT becomes a link in folder, since ngspice lowers the
# case of that path.
proc fas_blocks::command_deck {path cells header netlist folder root {parameters {}}} {
    variable spare_count
    set lines [inline $path $cells $root 1]
    set control [lsearch -regexp $lines {^\s*\.control\y}]
    if {$control < 0} {error "command_deck: $path has no .control section"}
    set spares {}
    for {set index 0} {$index < $spare_count} {incr index} {lappend spares block_spare$index=0}
    set given [list ".include \"$header\"" ".include \"$netlist\""]
    dict for {name value} $parameters {lappend given ".param $name=$value"}
    lappend given ".param [join $spares]"
    set lines [linsert $lines $control {*}$given]

    set count 0
    set text [join $lines \n]
    while {[regexp {sim_args\s*=\s*\[\s*"\$ROOT/([^"]+)"} $text -> target]} {
        set link [file join $folder cosim$count.vvp]
        file delete $link
        file link -symbolic $link [file join $root $target]
        regsub {sim_args\s*=\s*\[\s*"\$ROOT/[^"]+"} $text "sim_args=\[\"./cosim$count.vvp\"" text
        incr count
    }
    return $text\n
}

# The project's cells whose subcircuits a netlist file defines, in its order: the
# cells of the bench that signoff wrote it for.
proc fas_blocks::netlist_cells {netlist root} {
    if {![file isfile $netlist] || ![file readable $netlist]} {
        error "netlist_cells: cannot read $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set cells {}
    foreach {-> name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        if {[file isfile [file join $root cells $name.sp]] && $name ni $cells} {lappend cells $name}
    }
    if {![llength $cells]} {error "netlist_cells: $netlist defines no cell of [file join $root cells]"}
    return $cells
}

# Lines of a deck with its includes inlined; an included file's .end is dropped.
proc fas_blocks::inline {path cells root {top 0}} {
    if {![file isfile $path] || ![file readable $path]} {error "command_deck: cannot read $path"}
    set dropped [lmap cell $cells {file normalize [file join $root cells $cell.sp]}]
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.lib\s} $line]} continue
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            set included [file normalize [file join [file dirname $path] $name]]
            if {$included in $dropped} continue
            lappend result {*}[inline $included $cells $root]
            continue
        }
        if {!$top && [regexp -nocase {^\s*\.end\s*$} $line]} continue
        lappend result $line
    }
    return $result
}

# ---- logs ----------------------------------------------------------------------

# Refuse a run whose log holds an ngspice error, a failed measure or nothing.
proc fas_blocks::check_log {path} {
    variable failure
    if {![file isfile $path] || ![file readable $path]} {error "check_log: cannot read $path"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {error "check_log: $path is empty"}
    foreach line [split [string map [list \r \n] $text] \n] {
        if {[regexp $failure $line]} {error "check_log: $path: [string trim $line]"}
    }
    if {![regexp {Doing analysis at TEMP} $text]} {error "check_log: $path ran no analysis"}
    return $text
}

# The value of a line 'name = number' that a deck echoed, exactly once.
proc fas_blocks::echoed {text name} {
    set found [regexp -all -inline -line "^\\s*[string map {. \\.} $name] = (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "echoed: [expr {[llength $found] / 2}] lines '$name = number', one expected"
    }
    set value [lindex $found 1]
    fas_measure::require_numbers "echoed $name" [list $value]
    return $value
}

# ---- unit parameters ---------------------------------------------------------------

# Weight and sampling instant (s, from the unit's slot) of a unit whose gain
# {re im} at frequency is G = w e^(j 2 pi f t) / (1 + j 2 pi f tau), for its
# tracking tau (s) from the step run.
proc fas_blocks::unit_parameters {gain frequency tau unit} {
    fas_measure::require_numbers unit_parameters [concat $gain [list $frequency $tau]]
    if {[llength $gain] != 2 || !($frequency > 0) || $tau < 0} {
        error "unit_parameters: gain '$gain' at $frequency Hz, tau $tau s"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set magnitude [expr {hypot([lindex $gain 0], [lindex $gain 1])}]
    if {$magnitude == 0} {error "unit_parameters: zero gain"}
    dict create weight [expr {$magnitude * hypot(1, $omega * $tau)}] \
        instant [expr {[fas_taps::sample_instant $gain $frequency $unit] + atan($omega * $tau) / $omega}]
}

# ---- transfer parameters --------------------------------------------------------------

# Time constant of the exponential decay of |v - v(end)| after start, fitted
# (least squares on its logarithm) from where it last exceeds upper to where
# it first falls below lower, both fractions of its peak after start.
proc fas_blocks::decay_tau {times values start end {upper 0.5} {lower 0.01}} {
    fas_measure::require_waveform decay_tau $times $values
    fas_measure::require_numbers decay_tau [list $start $end $upper $lower]
    if {!($end > $start) || !($upper > $lower && $lower > 0 && $upper < 1)} {
        error "decay_tau: window $start .. $end s, band $lower .. $upper"
    }
    set final [fas_measure::value_at $times $values $end]
    set window {}
    foreach time $times value $values {
        if {$time > $start && $time < $end} {lappend window $time [expr {abs($value - $final)}]}
    }
    set peak 0.0
    foreach {time error} $window {if {$error > $peak} {set peak $error}}
    if {$peak == 0} {error "decay_tau: no decay from $start to $end s"}
    set from -1
    set index 0
    foreach {time error} $window {
        if {$error > $upper * $peak} {set from $index}
        incr index 2
    }
    set xs {}
    set ys {}
    foreach {time error} [lrange $window $from end] {
        if {$error < $lower * $peak} break
        lappend xs $time
        lappend ys [expr {log($error)}]
    }
    if {[llength $xs] < 5} {error "decay_tau: [llength $xs] points in the band, 5 needed"}
    set count [llength $xs]
    set mean_x [expr {[::tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[::tcl::mathop::+ {*}$ys] / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    if {!($slope < 0)} {error "decay_tau: the error does not decay"}
    expr {-1.0 / $slope}
}

# Largest |dv/dt| between successive points inside start .. end.
proc fas_blocks::peak_slope {times values start end} {
    fas_measure::require_waveform peak_slope $times $values
    fas_measure::require_numbers peak_slope [list $start $end]
    set peak -1.0
    set previous_time ""
    foreach time $times value $values {
        if {$time >= $start && $time <= $end} {
            if {$previous_time ne "" && $time > $previous_time} {
                set slope [expr {abs($value - $previous_value) / ($time - $previous_time)}]
                if {$slope > $peak} {set peak $slope}
            }
            set previous_time $time
            set previous_value $value
        }
    }
    if {$peak < 0} {error "peak_slope: fewer than two points in $start .. $end s"}
    return $peak
}

# Static gain lost at the full step against the small one, each less the
# output with no step: 1 - ((full - zero) / full_step) / ((small - zero) / small_step).
proc fas_blocks::gain_error {zero small full small_step full_step} {
    fas_measure::require_numbers gain_error [list $zero $small $full $small_step $full_step]
    if {$small_step == 0 || $full_step == 0 || $small == $zero} {
        error "gain_error: steps $small_step and $full_step V, small output $small V"
    }
    expr {1 - (($full - $zero) / $full_step) / (($small - $zero) / $small_step)}
}
