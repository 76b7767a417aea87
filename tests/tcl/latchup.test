# ==========================================================================
# latchup.test : the latch-up check's deck and its reading of the database
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root scripts latchup.tcl]

# ---- the database -----------------------------------------------------------

test latchup-markers-1.1 {two parts, a rectangle and a polygon with a hole} -body {
    concat {*}[latchup::markers [file join $cases latchup_two.lyrdb]]
} -match within -result {-90 -93.25 12 25 1e-9}

test latchup-markers-1.2 {the rule listed with no item} -body {
    latchup::markers [file join $cases latchup_clean.lyrdb]
} -result {}

test latchup-markers-2.1 {a database cut short} -body {
    latchup::markers [file join $cases flow_drc_truncated.lyrdb]
} -returnCodes error -match glob -result {* is not a complete KLayout report database}

test latchup-markers-2.2 {another deck's database, without the rule} -body {
    latchup::markers [file join $cases flow_drc_clean.lyrdb]
} -returnCodes error -match glob -result {* does not list rule LU.b}

test latchup-markers-2.3 {an item of another rule} -body {
    latchup::markers [file join $cases latchup_other_rule.lyrdb]
} -returnCodes error -match glob -result {an item of * is not of rule LU.b}

test latchup-markers-2.4 {an item that is not a polygon} -body {
    latchup::markers [file join $cases latchup_edge_pair.lyrdb]
} -returnCodes error -match glob -result {an item of * is not a polygon}

test latchup-markers-2.5 {a point that is not a number} -body {
    latchup::markers [file join $cases latchup_bad_point.lyrdb]
} -returnCodes error -match glob -result {unparsed point '1,x' in *}

test latchup-markers-2.6 {a missing database} -body {
    latchup::markers [file join $cases latchup_none.lyrdb]
} -returnCodes error -match glob -result {no report *latchup_none.lyrdb}

# ---- the deck on layouts drawn by the kit's generators in Magic --------------
# Known answers: Activ 15 um past a tie passes and 25 um past fails, which a limit
# of half or twice 20 um would not give; a 50 um finger tied 2 um past both ends
# fails at its middle, 27 um from either tie, where only its ends are tied.

set layouts [makeDirectory latchup_layouts]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
exec env LATCHUP_CASES=$layouts magic -dnull -noconsole -rcfile $magicrc \
    [file join $cases latchup_cases.tcl] < /dev/null > [file join $layouts magic.log] 2>@1

proc deck_on {cell {gds ""}} {
    if {$gds eq ""} {set gds [file join $::layouts $cell.gds]}
    latchup::check $gds $cell [file join $::layouts runs]
}

test latchup-deck-1.1 {Activ 15 um past the tie} -body {
    deck_on lu_near
} -result {}

test latchup-deck-1.2 {Activ 25 um past the tie: one part, the whole Activ} -body {
    concat {*}[deck_on lu_far]
} -match within -result {0 25.77 1e-6}

test latchup-deck-1.3 {a 50 um finger tied at both ends: its middle} -body {
    concat {*}[deck_on lu_long]
} -match within -result {0 27.27 1e-6}

test latchup-deck-2.1 {a cell that the layout does not hold} -body {
    deck_on nocell [file join $layouts lu_near.gds]
} -returnCodes error -match glob -result {KLayout's latch-up deck stopped, exit *}

test latchup-deck-2.2 {a missing layout} -body {
    deck_on lu_none
} -returnCodes error -match glob -result {no layout *lu_none.gds}

cleanupTests
