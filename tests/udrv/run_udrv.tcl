# ==========================================================================
# run_udrv.tcl : unit driver with late TRK and SMP edges
# ==========================================================================

fconfigure stdout -buffering line
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] tcl]
source [file join $here ngspice_run.tcl]
source [file join $here udrv_check.tcl]
source [file join $here udrv_selftest.tcl]

set delays {0 0.25 0.5 0.75 1.0}
# order: lags of TRK and SMP behind d
set orders {trk_first {0 0.1} smp_first {0.1 0}}
set passed 0
set failed 0

# Count one result.
proc tally {ok} {
    if {$ok} {incr ::passed} else {incr ::failed}
}

# ---- the checks' own known answers -------------------------------------------------
foreach {name figures reasons} [concat [udrv_selftest::run] [udrv_selftest::clear_run]] {
    tally [own_spice::report udrv.check.$name $figures $reasons]
}

# ---- each corner: CLKI's falling edge, then the cases ------------------------------
# the crossings run other corners: tclsh tests/udrv/run_udrv.tcl ff_low ss_bcs
set run_corners [expr {[llength $argv] ? $argv : {tt ss_cold}}]
foreach corner $run_corners {
    set delay_error ""
    if {[catch {
        set dir [own_spice::scratch udrv/$corner.clkin]
        own_spice::prepare $dir
        set output [own_spice::run $dir clkin_delay.sp \
            [own_spice::deck [file join $here clkin_delay.sp] $corner]]
        set clki_fall_delay [dict get [own_spice::figures $output clki_fall_delay] \
            clki_fall_delay]
        if {!($clki_fall_delay > 0 && $clki_fall_delay < 1e-9)} {
            error "CLKI falls [udrv_check::ps $clki_fall_delay] ps after CLK"
        }
    } message]} {
        set delay_error "clkin_delay: $message"
    }
    set vddd [dict get $own_spice::corners $corner vddd]
    foreach d $delays {
        foreach {order lags} $orders {
            lassign $lags trk_lag smp_lag
            set name udrv.$corner.d$d.$order
            if {$delay_error ne ""} {
                tally [own_spice::report $name "" [list $delay_error]]
                continue
            }
            set trk_late [expr {($d + $trk_lag) * 1e-9}]
            set smp_late [expr {($d + $smp_lag) * 1e-9}]
            if {[catch {
                set dir [own_spice::scratch udrv/$corner.d$d.$order]
                own_spice::prepare $dir
                own_spice::run $dir udrv_bench.sp [own_spice::deck \
                    [file join $here udrv_bench.sp] $corner [dict create \
                    clki_fall_delay $clki_fall_delay d ${d}n \
                    trk_lag ${trk_lag}n smp_lag ${smp_lag}n]]
                set data [fas_measure::read_wrdata [file join $dir udrv.txt] \
                    $udrv_check::vectors]
                if {[lindex [dict get $data time] end] < 129.9e-9} {
                    error "record ends at [fas_measure::ns [lindex [dict get $data time] end]]"
                }
                set verdict [udrv_check::judge $data $vddd $trk_late $smp_late]
            } message]} {
                set verdict [dict create figures "" reasons [list $message]]
            }
            set figures "clki_fall_delay_ps=[udrv_check::ps $clki_fall_delay]\
                [dict get $verdict figures]"
            tally [own_spice::report $name $figures [dict get $verdict reasons]]
        }
    }

    # ---- an idle set's clear ----------------------------------------------------------
    set name udrv.$corner.clear
    if {$delay_error ne ""} {
        tally [own_spice::report $name "" [list $delay_error]]
        continue
    }
    if {[catch {
        set dir [own_spice::scratch udrv/$corner.clear]
        own_spice::prepare $dir
        own_spice::run $dir clear_bench.sp [own_spice::deck [file join $here clear_bench.sp] \
            $corner [dict create clki_fall_delay $clki_fall_delay]]
        set data [fas_measure::read_wrdata [file join $dir clear.txt] $udrv_check::clear_vectors]
        if {[lindex [dict get $data time] end] < 129.9e-9} {
            error "record ends at [fas_measure::ns [lindex [dict get $data time] end]]"
        }
        set verdict [udrv_check::clear_judge $data $vddd]
    } message]} {
        set verdict [dict create figures "" reasons [list $message]]
    }
    tally [own_spice::report $name [dict get $verdict figures] [dict get $verdict reasons]]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
