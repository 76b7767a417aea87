# ==========================================================================
# noise.test : input-referred noise density from .noise and kT/C
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test noise-1.1 {30 nV/rtHz and 4e-8 V^2 over 25 MHz: 50 nV/rtHz} -body {
    noise_density 30e-9 {1e-8 3e-8}
} -match within -result {50.0 1e-9}

test noise-1.2 {the band is an argument: 12.5 MHz} -body {
    noise_density 30e-9 {1e-8 3e-8} 12.5e6
} -match within -result [list [expr {sqrt(9e-16 + 4e-8 / 12.5e6) * 1e9}] 1e-9]

test noise-1.3 {kT/C alone} -body {
    noise_density 0 {4e-8}
} -match within -result {40.0 1e-9}

test noise-1.4 {density alone} -body {
    noise_density 30e-9 {0}
} -match within -result {30.0 1e-9}

test noise-2.1 {negative variance} -body {
    noise_density 30e-9 {1e-8 -3e-8}
} -returnCodes error -result {noise_density: variance -3e-8 V^2}

test noise-2.2 {no variances} -body {
    noise_density 30e-9 {}
} -returnCodes error -result {noise_density: no kT/C variances}

test noise-2.3 {garbled density} -body {
    noise_density 30nV {1e-8}
} -returnCodes error -match glob -result {noise_density: not a list of finite numbers*}

test noise-2.4 {zero band} -body {
    noise_density 30e-9 {1e-8} 0
} -returnCodes error -result {noise_density: density 30e-9 V/rtHz, band 0 Hz}

cleanupTests
