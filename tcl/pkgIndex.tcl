# ==========================================================================
# pkgIndex.tcl : package index of the measurement library
# ==========================================================================
package ifneeded fas_measure 1.0 [list source [file join $dir fas_measure.tcl]]
package ifneeded fas_taps 1.0 [list source [file join $dir fas_taps.tcl]]
package ifneeded fas_blocks 1.0 [list source [file join $dir fas_blocks.tcl]]
package ifneeded fas_model 1.0 [list source [file join $dir fas_model.tcl]]
