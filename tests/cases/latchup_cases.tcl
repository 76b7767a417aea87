# ==========================================================================
# latchup_cases.tcl : test layouts of the latch-up check, drawn in Magic
# ==========================================================================
# The tests of scripts/latchup.tcl run this in Magic with LATCHUP_CASES set to
# a folder, and it writes there one GDS a case, each named after its top cell:
#   lu_near  a 1 um NMOS whose Activ starts 15 um past a substrate tie
#   lu_far   the same NMOS 25 um past the tie
#   lu_long  a 50 um finger with a tie 2 um past each end: its middle lies
#            27 um from both ties, though both ends lie within 2 um of one
# A tie box of 0.4 um becomes Activ 0.07 um wider each side, so the tie's
# Activ ends 0.27 um from the box's centre line. Every device is centred on
# x = 0, and its Activ spans its w in y about its centre.

set out $env(LATCHUP_CASES)
set tie_edge 0.27

proc tie_at {y} {
    box values -2 [expr {$y - 0.2}] 2 [expr {$y + 0.2}]
    sg13g2::subconn_draw
}

proc device {w} {
    set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l 0.13 nf 1 guard 0]
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

foreach {name w gap far_tie} {lu_near 1 15 0 lu_far 1 25 0 lu_long 50 2 1} {
    lassign [device $w] cell width height
    cellname create $name
    load $name
    tie_at 0
    set centre [expr {$tie_edge + $gap + $w / 2.0}]
    box values [expr {-$width / 2}] [expr {$centre - $height / 2}] 0 $centre
    getcell $cell
    if {$far_tie} {tie_at [expr {$centre + $w / 2.0 + $gap + $tie_edge}]}
    select top cell
    gds write [file join $out $name.gds]
}
quit -noprompt
