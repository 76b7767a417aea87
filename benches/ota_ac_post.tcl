# ==========================================================================
# ota_ac_post.tcl : phase margins of the OTA's and the bias block's loops
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require fas_measure

# ---- every loop --------------------------------------------------------------
foreach {prefix file} {
    ""       ota_ac_dm.txt
    cm_      ota_ac_cm.txt
    replica_ ota_ac_replica.txt
    vcmi_    ota_ac_vcmi.txt
    preset_  ota_ac_preset.txt
} {
    set data [fas_measure::read_wrdata [file join $env(SIGNOFF_DIR) $file] \
        {loop_mag loop_deg}]
    set magnitudes [dict get $data loop_mag]
    set margin [fas_measure::phase_margin [dict get $data frequency] $magnitudes \
        [dict get $data loop_deg] linear]
    puts "${prefix}pm_deg = [format %.3f [dict get $margin margin_deg]]"
    puts "${prefix}ugf_mhz = [format %.3f [expr {[dict get $margin unity_hz] / 1e6}]]"
    puts "${prefix}loop_lf_db = [format %.3f [expr {20 * log10([lindex $magnitudes 0])}]]"
}
