# ==========================================================================
# results.tcl : README results table from the last sign-off run
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set table build/signoff/sampler/spec/table.md
if {![file readable $table]} {
    puts stderr "results: $table is missing; run make test first"
    exit 1
}

# ---- row names, in the locked file's order ---------------------------------------
set names {}
set inside 0
foreach line [split [read [set file [open signoff/sampler.limits.toml]]][close $file] \n] {
    if {[regexp {^\[\[spec\]\]} $line]} {
        set inside 1
    } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
        lappend names $name
        set inside 0
    }
}

# ---- signoff's table ---------------------------------------------------------------
set lines [lrange [split [string trim [read [set file [open $table]]][close $file]] \n] 2 end]
if {[llength $lines] != [llength $names]} {
    puts stderr "results: $table has [llength $lines] rows, the limits [llength $names]"
    exit 1
}
puts "| row | limit | worst | corner | status |"
puts "|---|---|---|---|---|"
foreach line $lines name $names {
    set cells [lmap cell [split [string map {\\| \x01} $line] |] {string trim [string map {\x01 |} $cell]}]
    if {[llength $cells] != 10} {
        puts stderr "results: unparsed row of $table: $line"
        exit 1
    }
    lassign $cells - about limit worst unit where least greatest status
    set figure [expr {$worst eq "" ? "-" : "$worst $unit"}]
    if {([string match "not measured*" $status] || [string match "missed*" $status])
            && ![string match "*(stretch)" $status]} {
        set status "pending: $status"
    }
    puts "| $name | [string trim "$limit $unit"] | $figure | [expr {$where eq "" ? "-" : $where}] | $status |"
}
