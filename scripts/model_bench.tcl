# ==========================================================================
# model_bench.tcl : block runs, model parameters and model against transistors
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require fas_measure
package require fas_taps
package require fas_blocks
package require fas_model

# argument blocks: the parameters alone, for the bench model_blocks
set only_blocks [expr {[lindex $argv 0] eq "blocks"}]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDDD} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set; signoff runs this bench"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set cells [fas_blocks::netlist_cells $env(SIGNOFF_NETLIST) $root]

set passband 200.78125e6
set amplitude 0.2
set band 25e6

# ---- one deck run in its own folder ----------------------------------------------
proc simulate {name deck {parameters {}}} {
    global root cells folder env
    set place [file join $folder $name]
    file mkdir $place
    set text [fas_blocks::command_deck [file join $root $deck] $cells $env(SIGNOFF_HEADER) \
        $env(SIGNOFF_NETLIST) $place $root $parameters]
    set channel [open [file join $place run.sp] w]
    puts -nonewline $channel $text
    close $channel
    set log [file join $place run.log]
    set status [catch {exec sh -c "cd '$place' && exec ngspice -b run.sp > run.log 2>&1"} message]
    if {$status} {error "model: ngspice on $deck ($name) failed: $message; see $log"}
    return [list $place [fas_blocks::check_log $log]]
}

# ---- tracking time constants: one input step per unit ------------------------------
lassign [simulate track benches/track.sp] place log
set data [fas_measure::read_wrdata [file join $place track.txt] {vid}]
set taus {}
for {set unit 0} {$unit < 8} {incr unit} {
    # the input switches close at 1.2 ns + unit ns with 50 ps edges, open 0.6 ns later
    set close [expr {1.25e-9 + $unit * 1e-9}]
    lappend taus [fas_blocks::decay_tau [dict get $data time] [dict get $data vid] \
        [expr {$close + 20e-12}] [expr {$close + 0.5e-9}]]
}

# ---- single-unit transfers: weight and instant ---------------------------------------
lassign [simulate units benches/core.sp] place log
set held [fas_taps::read_held [file join $place run.log]]
set parameters [dict create]
set offsets {A {} B {}}
for {set unit 0} {$unit < 8} {incr unit} {
    lassign [lmap run {0 1 2} {lindex [dict get $held $unit,$run] 1}] zero at0 at90
    set tau [lindex $taus $unit]
    set gain [fas_taps::held_gain $zero $at0 $at90 $amplitude]
    set unit_parameters [fas_blocks::unit_parameters $gain $passband $tau $unit]
    dict set parameters unit${unit}_weight [dict get $unit_parameters weight]
    dict set parameters unit${unit}_tau_ps [expr {$tau * 1e12}]
    dict set parameters unit${unit}_instant_ps [expr {[dict get $unit_parameters instant] * 1e12}]
    dict lappend offsets [expr {$unit < 4 ? "A" : "B"}] $zero
}
foreach set {A B} {
    set values [dict get $offsets $set]
    dict set parameters offset_[string tolower $set]_mv \
        [expr {[::tcl::mathop::+ {*}$values] / [llength $values] * 1e3}]
}

# ---- OTA transfer: settling tau, slew rate and gain lost at full scale ---------------
set steps {zero 0.0 small 0.05 full 0.2}
foreach {name step} $steps {
    lassign [simulate ota_$name benches/ota_tran.sp [dict create vstep $step]] place log
    set data [fas_measure::read_wrdata [file join $place ota_tran.txt] {vod xa}]
    set edges [fas_measure::crossings [dict get $data time] [dict get $data xa] \
        [expr {$env(SIGNOFF_VDDD) / 2}] rise]
    if {[llength $edges] != 1} {error "model: [llength $edges] rising XA edges in ota_$name"}
    set edge [lindex $edges 0]
    set end [expr {$edge + 14e-9}]
    set record($name) [list $data $edge $end]
    set final($name) [fas_measure::value_at [dict get $data time] [dict get $data vod] $end]
}
lassign $record(small) data edge end
dict set parameters ota_tau_ns [expr {[fas_blocks::decay_tau [dict get $data time] \
    [dict get $data vod] $edge $end 0.2 0.005] * 1e9}]
lassign $record(full) data edge end
dict set parameters ota_slew_v_per_ns [expr {[fas_blocks::peak_slope [dict get $data time] \
    [dict get $data vod] $edge $end] * 1e-9}]
dict set parameters ota_gain_error [fas_blocks::gain_error $final(zero) $final(small) \
    $final(full) 0.05 0.2]

# ---- noise of one output ------------------------------------------------------------
# the input-referred density of the noise bench over fo/2, through the passband gain
lassign [simulate noise benches/noise.sp] place log
set density [expr {[fas_blocks::echoed $log vn_nv] * 1e-9}]
set gain 0.0
for {set unit 0} {$unit < 4} {incr unit} {set gain [expr {$gain + [dict get $parameters unit${unit}_weight]}]}
dict set parameters noise_uv [expr {$density * sqrt($band) * $gain * 1e6}]

# ---- parameter file ------------------------------------------------------------------
set file [file join $folder params.txt]
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : "none"}]
fas_model::write_parameters $file $parameters "sampler model parameters from block runs" [list \
    "Generated by scripts/model_bench.tcl from the block runs at corner $env(SIGNOFF_CORNER), seed $seed." \
    "Units: core bench transfers; OTA: ota_tran at 0, 0.05 and 0.2 V; noise: noise bench."]
dict for {name value} $parameters {puts "param_$name = [format %.6g $value]"}
if {$only_blocks} exit

# ---- whole circuit: passband gain of the transistors -----------------------------------
# conv's own deck and measure, on this run's netlist
lassign [simulate record benches/conv.sp] place log
set env(SIGNOFF_DIR) $place
set status [catch {exec tclsh [file join $root benches conv_post.tcl] 2>@1} output]
set env(SIGNOFF_DIR) $folder
if {$status} {error "model: the transistor record was refused: $output"}
set transistor_gain [fas_blocks::echoed $output gain_db]
puts "transistor_gain_db = [format %.4f $transistor_gain]"

# ---- the model on these parameters ------------------------------------------------------
# noise off, so the gain and the A/B spur are the model's own and not one draw
dict set parameters noise_uv 0
set quiet [file join $folder params_quiet.txt]
fas_model::write_parameters $quiet $parameters "sampler model parameters, noise off" [list \
    "Generated by scripts/model_bench.tcl: params.txt with noise_uv 0."]
set status [catch {exec tclsh [file join $root scripts model.tcl] $quiet [file join $folder model] 2>@1} output]
if {$status} {error "model: the model run failed: $output"}
set model_gain [fas_blocks::echoed $output gain_db]
puts "model_gain_db = [format %.4f $model_gain]"
puts "gain_err_db = [format %.4f [expr {abs($model_gain - $transistor_gain)}]]"
puts "ab_suppr_db = [format %.3f [fas_blocks::echoed $output ab_suppr_db]]"
