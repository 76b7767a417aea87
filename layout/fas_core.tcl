# ==========================================================================
# fas_core.tcl : sampler core layout from the kit's device generators
# ==========================================================================

# ---- floor plan ------------------------------------------------------------------
# One capacitor row a side, P above the axis y = 0 and N mirrored below it, each
# row in its own ring of dummies. Each unit owns one 16 um column: its switches on
# the right plates sit in the centre strip, those on the left plates at the top
# (P) and bottom (N) edges, so input and SUM wiring never share a region. Gate
# ports enter every column at the bottom edge at the same place.
set pitch 16.0
set columns {B4 A0 B6 A2 F F F F A3 B7 A1 B5}
set cap_y {26.0 42.0 58.0}
set strip_x [expr {-7.5 * $pitch}]
set strip_end [expr {7.5 * $pitch}]

# Every switch is one finger, the input switch two: Magic extracts each finger as
# its own device, and the whole circuit simulates every one. The bottom-plate
# switch stands on the axis with a transfer switch beside each half of it.
set transfer_y 7.5
set right_y 4.0

# Edge zone, outward from the capacitors: the input switch's inner gate contact,
# the hold switch beside the input switch, then the input switch's straps.
set edge_tie [expr {[lindex $cap_y 2] + 8.5}]
set in_gate [expr {$edge_tie + 1.78}]
set hold_gate [expr {$in_gate + 1.22}]
set hold_y [expr {$hold_gate + 5.22}]
set input_y [expr {$in_gate + 25.22}]
set outer_tie [expr {$input_y + 26.5}]
set port_y [expr {-($outer_tie + 1.35)}]

# ---- helpers ---------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# A wire of width w along x (at y) or along y (at x), its ends w/2 past the points
# given so that a via at either end lies wholly inside it.
proc hwire {layer y x1 x2 {w 0.3}} {
    set e [expr {($x2 > $x1 ? 1 : -1) * $w/2}]
    rect $layer [expr {$x1 - $e}] [expr {$y - $w/2}] [expr {$x2 + $e}] [expr {$y + $w/2}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set e [expr {($y2 > $y1 ? 1 : -1) * $w/2}]
    rect $layer [expr {$x - $w/2}] [expr {$y1 - $e}] [expr {$x + $w/2}] [expr {$y2 + $e}]
}

# A square contact of side s centred at (x, y).
proc cut {type x y {s 0.2}} {rect $type [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}]}

# Vias from metal n up to metal m at (x, y), with the pads each cut needs.
proc stack {x y from to} {
    foreach level [lrange {1 2 3 4 5 6} [expr {$from - 1}] [expr {$to - 2}]] {
        switch $level {
            5 {cut m5 $x $y 0.62; cut m6 $x $y 1.64; cut via5 $x $y 0.62}
            6 {cut m6 $x $y 1.9; cut m7 $x $y 2.0; cut via6 $x $y 1.9}
            default {cut m$level $x $y 0.4; cut m[expr {$level + 1}] $x $y 0.4; cut via$level $x $y}
        }
    }
}

# Place a generated cell centred at (x, y), in the one orientation of every device.
proc place {cell x y} {
    box values [expr {$x - [dict get $::size $cell w]/2}] [expr {$y - [dict get $::size $cell h]/2}] $x $y
    getcell $cell
}

# Extend a lone gate contact of a one-finger device, 0.2 by 0.29 um of Metal2 and
# so under the minimum area, 0.6 um away from the device (dir 1 up, -1 down).
proc gate_stub {x y dir} {vwire m2 $x $y [expr {$y + $dir * 0.6}] 0.2}

proc label_at {text layer x y} {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $text c $layer
    port make
}

# ---- device cells --------------------------------------------------------------------
set size {}
foreach {name parameters} {
    cap    {cap_cmim w 12.86 l 12.86}
    input  {sg13_lv_nmos w 50 l 0.13 nf 2 guard 0 conn_gates 1 viasrc 0 viadrn 0 diffcov 50}
    ten    {sg13_lv_nmos w 10 l 0.13 nf 1 guard 0}
    twenty {sg13_lv_nmos w 20 l 0.13 nf 1 guard 0}
    one    {sg13_lv_nmos w 1 l 0.13 nf 1 guard 0}
} {
    set cell [magic::gencell_makecell sg13g2::[lindex $parameters 0] {*}[lrange $parameters 1 end]]
    set $name $cell
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    dict set size $cell w [expr {$x2 - $x1}]
    dict set size $cell h [expr {$y2 - $y1}]
}
cellname create fas_core
load fas_core
box values 0 0 0 0

# Source and drain strips of a device of nf fingers centred at x: D (even) or S (odd).
proc strips {x nf which} {
    set found {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {($i % 2 == 0) == ($which eq "D")} {lappend found [expr {$x + ($i - $nf/2.0) * 0.51}]}
    }
    return $found
}

# ---- capacitor rows and their dummy rings ------------------------------------------------
# Dummy plates are joined round each ring on Metal5 and TopMetal1 and tied to VSS
# at the ring's corner, left of column 0.
proc column_x {index} {expr {($index - 6.5) * $::pitch}}

foreach side {1 -1} {
    for {set row 0} {$row < 3} {incr row} {
        set y [expr {$side * [lindex $cap_y $row]}]
        for {set index 0} {$index < 14} {incr index} {
            set x [column_x $index]
            place $cap $x $y
            if {$row != 1 && $index < 13} {
                rect m5 [expr {$x + 6.9}] [expr {$y - 1}] [expr {$x + 9.1}] [expr {$y + 1}]
                rect m6 [expr {$x + 6.1}] [expr {$y - 0.82}] [expr {$x + 9.9}] [expr {$y + 0.82}]
            }
            if {($index == 0 || $index == 13) && $row < 2} {
                set next [expr {$side * [lindex $cap_y [expr {$row + 1}]]}]
                rect m5 [expr {$x - 1}] [expr {$y + $side * 6.9}] [expr {$x + 1}] [expr {$next - $side * 6.9}]
                rect m6 [expr {$x - 0.82}] [expr {$y + $side * 6.1}] [expr {$x + 0.82}] [expr {$next - $side * 6.1}]
            }
        }
    }
    set y [expr {$side * [lindex $cap_y 0]}]
    set x [expr {[column_x 0] - 12}]
    rect m5 $x [expr {$y - 1}] [expr {[column_x 0] - 6.9}] [expr {$y + 1}]
    rect m6 $x [expr {$y - 0.82}] [expr {[column_x 0] - 6.1}] [expr {$y + 0.82}]
    box values [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    sg13g2::subconn_draw
    stack $x $y 1 6
}

# ---- buses ---------------------------------------------------------------------------------
# Centre strip (y in the P half, mirrored for N): SUM, VCMI, the transfer
# phases, the reset and OUT. VCMI lies between SUM and the phases, so XA and XB
# couple alike into SUM. Edges: INP/INN and VCMI. Substrate ties along each zone.
set bus {sum 11.5 vcmi 13.5 xa 14.1 xb 14.7 rcf 15.3 out 15.9}
dict for {name y} $bus {set $name $y}
set stack_y 17.0
set centre_tie 18.5
set inp [expr {$input_y + 3}]
set edge_vcmi [expr {$hold_y + 1.2}]
foreach side {1 -1} {
    foreach {name y} $bus {hwire m3 [expr {$side * $y}] $strip_x $strip_end}
    hwire m3 [expr {$side * $inp}] $strip_x $strip_end
    hwire m3 [expr {$side * $edge_vcmi}] $strip_x $strip_end
    foreach y [list $centre_tie $edge_tie $outer_tie] {
        set y [expr {$side * $y}]
        box values $strip_x [expr {$y - 0.2}] $strip_end [expr {$y + 0.2}]
        sg13g2::subconn_draw
    }
}
set x [expr {$strip_x + 1}]
vwire m4 $x -$edge_vcmi $edge_vcmi
foreach y [list $edge_vcmi $vcmi -$vcmi -$edge_vcmi] {cut via3 $x $y}
foreach y [list $xa $xb $rcf] {
    set x [expr {$x + 1}]
    vwire m4 $x -$y $y
    cut via3 $x $y
    cut via3 $x -$y
}

# ---- unit and feedback columns ---------------------------------------------------------
set r1 [lindex $cap_y 1]
set transfer_gate [expr {$transfer_y + 5.22}]
set input_far [expr {$input_y + 25.22}]
foreach token $columns position {0 1 2 3 4 5 6 7 8 9 10 11} {
    set xc [column_x [expr {$position + 1}]]
    set feedback [expr {$token eq "F"}]
    set set [string index $token 0]
    set unit [string index $token 1]
    foreach side {1 -1} {
        # right plate (SUM for Cf) on TopMetal2 over the inner dummy to the strip
        cut via6 $xc [expr {$side * ($r1 - 4.5)}] 1.9
        vwire m7 $xc [expr {$side * $stack_y}] [expr {$side * ($r1 - 4.5)}] 2.0
        stack $xc [expr {$side * $stack_y}] 4 7
        if {$feedback} {
            vwire m4 $xc [expr {$side * $stack_y}] [expr {$side * $sum}]
            cut via3 $xc [expr {$side * $sum}]
            # bottom plate (OUT) on Metal4 under the inner dummy
            rect m5 [expr {$xc + 3.7}] [expr {$side * ($r1 - 8.2)}] [expr {$xc + 4.3}] [expr {$side * ($r1 - 6.9)}]
            cut via4 [expr {$xc + 4}] [expr {$side * ($r1 - 7.95)}]
            vwire m4 [expr {$xc + 4}] [expr {$side * ($r1 - 7.95)}] [expr {$side * $out}]
            cut via3 [expr {$xc + 4}] [expr {$side * $out}]
            continue
        }

        # left plate on Metal4 under the outer dummy to the edge zone
        rect m5 [expr {$xc - 0.3}] [expr {$side * ($r1 + 6.9)}] [expr {$xc + 0.3}] [expr {$side * ($r1 + 8.2)}]
        cut via4 $xc [expr {$side * ($r1 + 7.95)}]
        vwire m4 $xc [expr {$side * ($r1 + 7.95)}] [expr {$side * ($input_y - 3)}]
        cut via3 $xc [expr {$side * ($hold_y - 1.2)}]

        # input switch: S on INP/INN, D on the left plate. Its strips are Metal1
        # alone over half the finger: full Metal1 and Metal2 strips would couple
        # the input to the held left plate by 30 fF. Its 50 um gate is driven
        # from both ends.
        set x [expr {$xc - 2}]
        place $input $x [expr {$side * $input_y}]
        cut via1 $x [expr {$side * $inp}]
        cut m2 $x [expr {$side * $inp}] 0.4
        cut via2 $x [expr {$side * $inp}]
        hwire m2 [expr {$side * ($input_y - 3)}] [expr {$x - 0.6}] $xc
        foreach sx [strips $x 2 D] {cut via1 $sx [expr {$side * ($input_y - 3)}]}
        stack $xc [expr {$side * ($input_y - 3)}] 2 4
        foreach y [list $in_gate $input_far] {
            hwire m2 [expr {$side * $y}] [expr {$xc - 6.4}] [expr {$x - 0.4}] 0.2
        }

        # substrate tie beside the input switch, from the edge tie to the outer
        # one: the 50 um finger's middle lies 27 um from both, and rule LU.b
        # allows 20 um from each part of N+Activ. Its Activ stands 2.07 um off
        # the switch's, clear of the switch's Metal1; the gate wires and the
        # buses cross it on Metal2 and Metal3.
        set y1 [expr {$side * $edge_tie}]
        set y2 [expr {$side * $outer_tie}]
        box values [expr {$xc - 5.2}] [expr {min($y1, $y2)}] [expr {$xc - 4.8}] [expr {max($y1, $y2)}]
        sg13g2::subconn_draw

        # left-plate hold: S on the left plate, D on VCMI
        set x [expr {$xc + 3}]
        place $ten $x [expr {$side * $hold_y}]
        hwire m3 [expr {$side * ($hold_y - 1.2)}] $xc [expr {$x + 0.4}]
        cut via2 [expr {$x + 0.255}] [expr {$side * ($hold_y - 1.2)}]
        cut via2 [expr {$x - 0.255}] [expr {$side * $edge_vcmi}]
        hwire m3 [expr {$side * $hold_gate}] [expr {$xc - 7.15}] [expr {$x + 0.2}]
        cut via2 [expr {$xc - 7}] [expr {$side * $hold_gate}]
        cut via2 $x [expr {$side * $hold_gate}]
        gate_stub $x [expr {$side * $hold_gate}] [expr {-$side}]
        gate_stub $x [expr {$side * ($hold_y + 5.22)}] $side

        # transfer: S on the right plate, D on SUM, gate on its set's phase
        set x [expr {$xc - 3}]
        place $ten $x [expr {$side * $transfer_y}]
        cut via2 [expr {$x - 0.255}] [expr {$side * $sum}]
        set phase [dict get $bus [string tolower x$set]]
        rect m2 [expr {$x - 0.36}] [expr {$side * ($transfer_gate - 0.1)}] [expr {$x + 0.36}] [expr {$side * ($phase + 0.36)}]
        cut via2 $x [expr {$side * $phase}]
        gate_stub $x [expr {$side * ($transfer_y - 5.22)}] [expr {-$side}]

        # common-mode switch: S on the right plate, D on VCMI
        set x [expr {$xc + 2.5}]
        set y [expr {$right_y - 0.205}]
        place $one $x [expr {$side * $y}]
        cut via2 [expr {$x + 0.255}] [expr {$side * $right_y}]
        cut via2 [expr {$x - 0.255}] [expr {$side * ($right_y - 0.41)}]
        hwire m3 [expr {$side * ($right_y - 0.41)}] [expr {$x - 0.3}] [expr {$x + 1.25}] 0.2
        gate_stub $x [expr {$side * ($y + 0.72)}] $side
        cut via3 [expr {$x + 1.1}] [expr {$side * ($right_y - 0.41)}]
        vwire m4 [expr {$x + 1.1}] [expr {$side * ($right_y - 0.41)}] [expr {$side * $vcmi}]
        cut via3 [expr {$x + 1.1}] [expr {$side * $vcmi}]
        hwire m2 [expr {$side * ($y - 0.72)}] $x [expr {$xc + 6.1}] 0.2

        # right plate from the strip's stack to the transfer, common-mode and
        # bottom-plate switches; the last has RP on its right strip, RN on its left
        vwire m4 $xc [expr {$side * $stack_y}] [expr {$side * $right_y}]
        cut via3 $xc [expr {$side * $right_y}]
        hwire m3 [expr {$side * $right_y}] [expr {$xc - 2.9}] [expr {$xc + 2.855}] 0.2
        cut via2 [expr {$xc - 2.745}] [expr {$side * $right_y}]
        cut via2 [expr {$xc + 1 + $side * 0.255}] [expr {$side * $right_y}]
    }

    # bottom-plate switch between the P and N right plates, on the axis, its
    # gate driven from both ends
    if {!$feedback} {
        place $twenty [expr {$xc + 1}] 0
        foreach side {1 -1} {hwire m2 [expr {$side * 10.22}] [expr {$xc + 1}] [expr {$xc + 6.1}] 0.2}

        # gate ports at the bottom edge, the same three wires in every column
        vwire m2 [expr {$xc - 6.4}] $port_y $input_far
        vwire m2 [expr {$xc - 7}] $port_y $hold_gate
        vwire m2 [expr {$xc + 6}] $port_y 10.22
        set y [expr {$port_y + 0.05}]
        label_at IN$unit m2 [expr {$xc - 6.4}] $y
        label_at HOLD$unit m2 [expr {$xc - 7}] $y
        label_at BP$unit m2 [expr {$xc + 6}] $y
        label_at RP$unit m3 [expr {$xc - 1.5}] $right_y
        label_at RN$unit m3 [expr {$xc - 1.5}] -$right_y
        label_at LP$unit m2 [expr {$xc - 1}] [expr {$input_y - 3}]
        label_at LN$unit m2 [expr {$xc - 1}] [expr {3 - $input_y}]
    }
}

# ---- gate tracks of the columns without a unit, tied to VSS ----------------------------
# so that every unit's gate wires have the same neighbours
foreach index {0 5 6 7 8 13} {
    set xc [column_x $index]
    foreach x [list [expr {$xc - 6.4}] [expr {$xc - 7}] [expr {$xc + 6}]] top [list $input_far $hold_gate 10.22] {
        vwire m2 $x $port_y $top
        cut via1 $x -$outer_tie
    }
}

# ---- SUM reset, in a feedback column ------------------------------------------------------
set xc [expr {[column_x 6] - 3}]
foreach side {1 -1} {
    place $ten $xc [expr {$side * $transfer_y}]
    hwire m3 [expr {$side * $right_y}] [expr {$xc + 0.1}] [expr {$xc + 1.65}]
    cut via2 [expr {$xc + 0.255}] [expr {$side * $right_y}]
    cut via2 [expr {$xc - 0.255}] [expr {$side * $sum}]
    cut via3 [expr {$xc + 1.5}] [expr {$side * $right_y}]
    vwire m4 [expr {$xc + 1.5}] [expr {$side * $right_y}] [expr {$side * $vcmi}]
    cut via3 [expr {$xc + 1.5}] [expr {$side * $vcmi}]
    rect m2 [expr {$xc - 0.36}] [expr {$side * ($transfer_gate - 0.1)}] [expr {$xc + 0.36}] [expr {$side * ($rcf + 0.36)}]
    cut via2 $xc [expr {$side * $rcf}]
    gate_stub $xc [expr {$side * ($transfer_y - 5.22)}] [expr {-$side}]
}

# ---- ports -----------------------------------------------------------------------------------
set left [expr {$strip_x + 0.3}]
set right [expr {$strip_end - 0.3}]
label_at INP m3 $left $inp
label_at INN m3 $left -$inp
label_at VCMI m3 $left $vcmi
label_at XA m3 $left $xa
label_at XB m3 $left $xb
label_at RCF m3 $left $rcf
label_at SUMP m3 $right $sum
label_at SUMN m3 $right -$sum
label_at OUTP m3 $right $out
label_at OUTN m3 $right -$out
label_at VSS m1 $left $centre_tie

# ---- output -------------------------------------------------------------------------------
select top cell
puts "fas_core: [box values] um"
gds write build/layout/fas_core.gds
quit -noprompt
