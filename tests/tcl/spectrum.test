# ==========================================================================
# spectrum.test : DFT, SNDR, SFDR, complex gain and the A/B spur
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Magnitude and phase in degrees of a bin.
proc polar {bins bin} {
    lassign [lindex $bins $bin] real imaginary
    list [expr {hypot($real, $imaginary)}] [expr {atan2($imaginary, $real) * 180 / acos(-1)}]
}

# ---- DFT -------------------------------------------------------------------

test dft-1.1 {a tone of amplitude 0.3 at bin 5 reads 0.3 at its phase} -body {
    polar [dft [tone 64 5 0.3 30]] 5
} -match within -result {0.3 30.0 1e-9}

test dft-1.2 {a sine reads -90 degrees} -body {
    polar [dft [tone 32 1 0.1 -90]] 1
} -match within -result {0.1 -90.0 1e-9}

test dft-1.3 {other bins of a tone are empty} -body {
    lmap bin [lreplace [dft [tone 64 5 0.3 30]] 5 5] {fas_measure::magnitude $bin}
} -match within -result [concat [lrepeat 32 0.0] 1e-12]

test dft-1.4 {DC reads its level} -body {
    lindex [dft [lrepeat 64 0.1]] 0
} -match within -result {0.1 0.0 1e-12}

test dft-1.5 {bin N/2 reads its amplitude once} -body {
    lindex [dft [tone 64 32 0.05]] 32
} -match within -result {0.05 0.0 1e-12}

test dft-1.6 {bins 0 to N/2} -body {
    llength [dft [tone 32 1 1.0]]
} -result 17

test dft-2.1 {odd count} -body {
    dft {1 2 3 4 5}
} -returnCodes error -result {dft: 5 samples, an even count of at least 4 needed}

test dft-2.2 {no samples} -body {
    dft {}
} -returnCodes error -result {dft: 0 samples, an even count of at least 4 needed}

test dft-2.3 {garbled sample} -body {
    dft {1 2 3 nan}
} -returnCodes error -match glob -result {dft: not a list of finite numbers: *}

# ---- bin power, SNDR, SFDR -------------------------------------------------

test power-1.1 {a tone's power is half its amplitude squared, N/2 its amplitude squared} -body {
    set bins [dft [add [tone 64 3 0.2] [tone 64 32 0.1]]]
    list [bin_power $bins 3] [bin_power $bins 32]
} -match within -result {0.02 0.01 1e-12}

test power-2.1 {no such bin} -body {
    bin_power [dft [tone 64 3 0.2]] 33
} -returnCodes error -result {bin_power: no bin 33 in 0..32}

test sfdr-1.1 {0.2 at bin 1 over 0.002 at bin 3: 40 dB} -body {
    sfdr_db [dft [add [tone 64 1 0.2] [tone 64 3 0.002]]] 1
} -match within -result {40.0 1e-9}

test sfdr-1.2 {largest spur at bin 5, a smaller one at bin 3} -body {
    sfdr_db [dft [add [tone 64 1 0.2] [tone 64 5 0.002] [tone 64 3 0.001]]] 1
} -match within -result {40.0 1e-9}

test sfdr-1.3 {largest spur at bin 3, a smaller one at bin 5} -body {
    sfdr_db [dft [add [tone 64 1 0.2] [tone 64 5 0.001] [tone 64 3 0.002]]] 1
} -match within -result {40.0 1e-9}

test sfdr-1.4 {DC is not a spur} -body {
    sfdr_db [dft [add [tone 64 1 0.2] [lrepeat 64 0.1] [tone 64 7 0.02]]] 1
} -match within -result {20.0 1e-9}

test sfdr-1.5 {signal at another bin} -body {
    sfdr_db [dft [add [tone 64 1 0.002] [tone 64 3 0.2]]] 3
} -match within -result {40.0 1e-9}

test sfdr-2.1 {signal bin 0} -body {
    sfdr_db [dft [tone 64 1 0.2]] 0
} -returnCodes error -result {sfdr_db: no bin 0 in 1..32}

test sfdr-2.2 {nothing beside the signal} -body {
    sfdr_db [dft [lrepeat 64 0.0]] 1
} -returnCodes error -result {sfdr_db: no power outside bin 1}

test sndr-1.1 {two spurs of 0.002: 10 log10(0.02 / 4e-6)} -body {
    sndr_db [dft [add [tone 64 1 0.2] [tone 64 3 0.002] [tone 64 5 0.002]]] 1
} -match within -result [list [expr {10 * log10(0.02 / 4e-6)}] 1e-9]

test sndr-1.2 {bin N/2 counted once, DC not at all} -body {
    sndr_db [dft [add [tone 64 1 0.2] [tone 64 32 0.002] [lrepeat 64 0.3]]] 1
} -match within -result [list [expr {10 * log10(0.02 / 4e-6)}] 1e-9]

test sndr-1.3 {a sine plus known white noise} -body {
    # seeded noise without DC or bin 1, so its mean square is the noise power
    expr {srand(7)}
    set noise [lmap index [lrepeat 64 0] {expr {0.01 * (rand() - 0.5)}}]
    set mean [expr {[::tcl::mathop::+ {*}$noise] / 64}]
    set noise [lmap value $noise {expr {$value - $mean}}]
    lassign [lindex [dft $noise] 1] real imaginary
    set noise [add $noise [tone 64 1 [expr {-hypot($real, $imaginary)}] \
        [expr {atan2($imaginary, $real) * 180 / acos(-1)}]]]
    set mean_square [expr {[::tcl::mathop::+ {*}[lmap value $noise {expr {$value ** 2}}]] / 64}]
    set expected [expr {10 * log10(0.2 ** 2 / 2 / $mean_square)}]
    expr {[sndr_db [dft [add [tone 64 1 0.2 40] $noise]] 1] - $expected}
} -match within -result {0.0 0.1}

test sndr-1.4 {the noise of that record is not a factor 2 off} -body {
    expr {srand(7)}
    set noise [lmap index [lrepeat 64 0] {expr {0.01 * (rand() - 0.5)}}]
    sndr_db [dft [add [tone 64 1 0.2 40] $noise]] 1
} -match within -result [list [expr {10 * log10(0.02 / (0.01 ** 2 / 12))}] 1.5]

test sndr-2.1 {signal bin beyond N/2} -body {
    sndr_db [dft [tone 64 1 0.2]] 33
} -returnCodes error -result {sndr_db: no bin 33 in 1..32}

# ---- complex gain ----------------------------------------------------------

test gain-1.1 {0.1 at 30 degrees against 0.2 at 10 degrees} -body {
    set gain [complex_gain [dft [tone 64 1 0.1 30]] 1 0.2 10]
    dict with gain {list $magnitude $phase_deg $gain_db $re $im}
} -match within -result [list 0.5 20.0 [expr {20 * log10(0.5)}] \
    [expr {0.5 * cos(acos(-1) / 9)}] [expr {0.5 * sin(acos(-1) / 9)}] 1e-9]

test gain-1.2 {phase wraps into -180..180} -body {
    dict get [complex_gain [dft [tone 64 1 0.1 170]] 1 0.1 -170] phase_deg
} -match within -result {-20.0 1e-9}

test gain-2.1 {zero reference} -body {
    complex_gain [dft [tone 64 1 0.1]] 1 0 0
} -returnCodes error -result {complex_gain: reference amplitude 0}

test gain-2.2 {garbled reference phase} -body {
    complex_gain [dft [tone 64 1 0.1]] 1 0.1 north
} -returnCodes error -match glob -result {complex_gain: not a list of finite numbers*}

# ---- A/B spur --------------------------------------------------------------

test spur-1.1 {measured spur: 2e-4 at bin 31 against 0.2 at bin 1} -body {
    spur_dbc [dft [add [tone 64 1 0.2] [tone 64 31 2e-4 75]]] 1 31
} -match within -result {-60.0 1e-9}

test spur-1.2 {signal and spur bins in the other order} -body {
    spur_dbc [dft [add [tone 64 1 0.2] [tone 64 31 2e-4 75]]] 31 1
} -match within -result {60.0 1e-9}

test spur-2.1 {same bin twice} -body {
    spur_dbc [dft [tone 64 1 0.2]] 1 1
} -returnCodes error -result {spur_dbc: bins 1 and 1 give no ratio}

test spur-2.2 {bin beyond N/2} -body {
    spur_dbc [dft [tone 64 1 0.2]] 1 40
} -returnCodes error -result {spur_dbc: no bin 40 in 1..32}

# GB 0.2 % above GA, and the same turned by the 20 ns offset at 0.78125 MHz
set turn [expr {2 * acos(-1) * 0.78125e6 * 20e-9}]
set turned [list [expr {1.002 * cos($turn)}] [expr {1.002 * sin($turn)}]]

test ab-1.1 {GA = 1, GB = 1.002 at no offset: -60 dBc} -body {
    ab_spur_prediction {1 0} {1.002 0} 0
} -match within -result {-60.0 0.01}

test ab-1.2 {GB 0.015625 cycle ahead, taken 20 ns later: -60 dBc} -body {
    ab_spur_prediction {1 0} $turned
} -match within -result {-60.0 0.01}

test ab-1.3 {the same gains labelled with no offset} -body {
    ab_spur_prediction {1 0} $turned 0
} -match within -result [list [expr {20 * log10(hypot(1 - [lindex $turned 0], [lindex $turned 1])
    / hypot(1 + [lindex $turned 0], [lindex $turned 1]))}] 1e-9]

test ab-1.4 {an offset of the wrong sign turns the other way} -body {
    ab_spur_prediction {1 0} $turned -20e-9
} -match within -result [list [expr {20 * log10(hypot(1 - 1.002 * cos(2 * $turn),
    1.002 * sin(2 * $turn)) / hypot(1 + 1.002 * cos(2 * $turn), 1.002 * sin(2 * $turn)))}] 1e-9]

test ab-1.5 {prediction from two 32-sample records of the sets} -body {
    set gain_a [complex_gain [dft [tone 32 1 0.2 10]] 1 0.2 0]
    set gain_b [complex_gain [dft [tone 32 1 0.2004 [expr {10 + 360 * 0.015625}]]] 1 0.2 0]
    ab_spur_prediction [dict with gain_a {list $re $im}] [dict with gain_b {list $re $im}]
} -match within -result {-60.0 0.01}

test ab-2.1 {a gain that is not a pair} -body {
    ab_spur_prediction {1 0 0} {1 0}
} -returnCodes error -result {ab_spur_prediction: gains are {re im} pairs}

test ab-2.2 {garbled gain} -body {
    ab_spur_prediction {1 x} {1 0}
} -returnCodes error -match glob -result {ab_spur_prediction: not a list of finite numbers*}

test error-1.1 {|predicted - measured| in both orders} -body {
    list [prediction_error -55 -58] [prediction_error -58 -55]
} -match within -result {3.0 3.0 1e-12}

test error-1.2 {0 where the measured spur is below -80 dBc} -body {
    list [prediction_error -60 -85] [prediction_error -60 -80] [prediction_error -85 -60]
} -match within -result {0.0 20.0 25.0 1e-12}

test error-2.1 {missing figure} -body {
    prediction_error -60 {}
} -returnCodes error -match glob -result {prediction_error: not a list of finite numbers*}

cleanupTests
