# ==========================================================================
# seq_cells.tcl : the sequencer as the kit's standard cells
# ==========================================================================

namespace eval seq_cells {
    variable work build/seq
    variable netlist build/seq/flow/results/ihp-sg13g2/fas_seq/base/6_final.v
    variable target build/seq/fas_seq_cells.sp

    # write_spice's names of the RTL port bits, to the stand-in's pins in order
    variable pins {
        clk CLKD  rst_n RST_N  tm.0 TM0  tm.1 TM1
        trk.0 TRK0  trk.1 TRK1  trk.2 TRK2  trk.3 TRK3
        trk.4 TRK4  trk.5 TRK5  trk.6 TRK6  trk.7 TRK7
        smp.0 SMP0  smp.1 SMP1  smp.2 SMP2  smp.3 SMP3
        smp.4 SMP4  smp.5 SMP5  smp.6 SMP6  smp.7 SMP7
        xfa XFA  xfb XFB  rcf RCFW  vld VLD
        clr_n.0 CLRN0  clr_n.1 CLRN1  clr_n.2 CLRN2  clr_n.3 CLRN3
        clr_n.4 CLRN4  clr_n.5 CLRN5  clr_n.6 CLRN6  clr_n.7 CLRN7
        preset PRESET
    }
}

proc seq_cells::read_text {path} {
    if {![file isfile $path]} {error "no file $path"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc seq_cells::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run a command under an hour's limit with its output in log, or raise an error
# naming the log.
proc seq_cells::run {what log args} {
    if {[catch {exec timeout 3600 {*}$args >& $log} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} {error "$what ran past 3600 s ($log)"}
        error "$what stopped, exit $code ($log)"
    }
}

# ---- the kit's cells ---------------------------------------------------------

# Pins of every cell in the kit's SPICE, in order, and its transistor count:
# dict cell -> {pins count}.
proc seq_cells::spice_cells {path} {
    set cells [dict create]
    set cell ""
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
            dict set cells $cell [list [regexp -all -inline {\S+} $pins] 0]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell ""
        } elseif {$cell ne "" && [regexp -nocase {^x\S*\s.*\ssg13_(lv|hv)_(n|p)mos\s} $line]} {
            dict set cells $cell [list [lindex [dict get $cells $cell] 0] \
                [expr {[lindex [dict get $cells $cell] 1] + 1}]]
        } elseif {[regexp {^\+} $line]} {
            error "continuation line in $path, which this reader does not join"
        }
    }
    if {[dict size $cells] == 0} {error "no subcircuit in $path"}
    return $cells
}

# Output pins of a cell in the kit's Verilog.
proc seq_cells::verilog_outputs {text cell} {
    if {![regexp "module\\s+$cell\\s*\\((\[^)\]*)\\);(.*?)endmodule" $text -> ports body]} {
        error "no module $cell in the kit's Verilog"
    }
    set outputs {}
    foreach {-> names} [regexp -all -inline {\moutput\s+([^;]*);} $body] {
        lappend outputs {*}[regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $names]
    }
    list [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $ports] $outputs
}

# ---- conversion ---------------------------------------------------------------

# Blackbox modules for yosys with each cell's signal pins in the SPICE order.
# Every kit cell ends its SPICE pins with VDD VSS, which are added back later.
proc seq_cells::blackboxes {cells verilog used} {
    set text ""
    set outputs [dict create]
    foreach cell $used {
        if {![dict exists $cells $cell]} {error "cell $cell is not in the kit's SPICE"}
        set spice_pins [lindex [dict get $cells $cell] 0]
        if {[lrange $spice_pins end-1 end] ne {VDD VSS}} {
            error "the SPICE pins of $cell do not end with VDD VSS: $spice_pins"
        }
        set signal_pins [lrange $spice_pins 0 end-2]
        lassign [verilog_outputs $verilog $cell] verilog_pins cell_outputs
        if {[lsort $verilog_pins] ne [lsort $signal_pins]} {
            error "$cell has pins $verilog_pins in Verilog and $signal_pins in SPICE"
        }
        dict set outputs $cell $cell_outputs
        set declarations [lmap pin $signal_pins {
            expr {$pin in $cell_outputs ? "output $pin;" : "input $pin;"}
        }]
        append text "(* blackbox *)\nmodule $cell ([join $signal_pins {, }]);\n" \
            "  [join $declarations { }]\nendmodule\n"
    }
    return [list $text $outputs]
}

# Body of the subcircuit fas_seq from yosys' write_spice text: one line a cell
# instance with VDDS VSS appended, the ports renamed to the stand-in's pins.
proc seq_cells::instances {text cells outputs} {
    variable pins
    set ports {}
    set lines {}
    set transistors 0
    set counts [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+fas_seq\s+(.*)$} $line -> names]} {
            set ports [regexp -all -inline {\S+} $names]
            continue
        }
        if {![regexp {^X} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        set cell [lindex $fields end]
        set nodes [lrange $fields 1 end-1]
        set spice_pins [lindex [dict get $cells $cell] 0]
        if {[llength $nodes] != [llength $spice_pins] - 2} {
            error "instance [lindex $fields 0] of $cell has [llength $nodes] nodes,\
                [expr {[llength $spice_pins] - 2}] signal pins expected"
        }
        foreach node $nodes pin [lrange $spice_pins 0 end-2] {
            if {[regexp {^CONST[01]$} $node]} {
                error "pin $pin of [lindex $fields 0] ($cell) is tied to a constant\
                    without a tie cell"
            }
            if {[string match OPEN* $node] && $pin ni [dict get $outputs $cell]} {
                error "input $pin of [lindex $fields 0] ($cell) is not connected"
            }
        }
        lappend lines [list [lindex $fields 0] $nodes $cell]
        dict incr counts $cell
        incr transistors [lindex [dict get $cells $cell] 1]
    }
    if {[lsort $ports] ne [lsort [dict keys $pins]]} {
        error "write_spice gave the ports {$ports}, not those of fas_seq"
    }

    # internal nets keep yosys' names, prefixed so that none meets a pin, with
    # brackets and other marks made underscores
    set internal [dict create]
    set body ""
    foreach entry $lines {
        lassign $entry name nodes cell
        set mapped [lmap node $nodes {
            if {[dict exists $pins $node]} {dict get $pins $node} else {
                set net N[regsub -all {[^A-Za-z0-9_]} $node _]
                if {[dict exists $internal $net] && [dict get $internal $net] ne $node} {
                    error "nets $node and [dict get $internal $net] both become $net"
                }
                dict set internal $net $node
                set net
            }
        }]
        append body "$name [join $mapped] VDDS VSS $cell\n"
    }
    list $body $transistors $counts
}

# ---- the build ---------------------------------------------------------------------

proc seq_cells::main {} {
    variable work
    variable netlist
    variable target
    variable pins
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root

    foreach tool {make yosys openroad timeout} {
        if {[auto_execok $tool] eq ""} {error "$tool is not on the path"}
    }
    if {![info exists ::env(FLOW_HOME)] || ![file isfile $::env(FLOW_HOME)/Makefile]} {
        error "FLOW_HOME does not hold the ORFS flow"
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell]
    set spice [file join $kit spice sg13g2_stdcell.spice]
    set verilog [file join $kit verilog sg13g2_stdcell.v]

    # The flow's synthesis leaves one inverter driving all 49 flop clocks, and
    # the whole circuit stopped on it twice (design failure 29). The final
    # netlist, with the clock tree, repair buffers and hold buffers, is the
    # block that is drawn. Its own folder, since the flow bench clears build/flow.
    file delete -force $work
    file mkdir $work
    puts "seq_cells: ORFS to the final netlist in $work/flow"
    run ORFS [file join $work flow.log] make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=[file join $root $work flow] \
        [file join $root $netlist]

    # kit cells that the netlist uses
    set used [lsort -unique [regexp -all -inline -line {^\s*sg13g2_\w+(?=\s)} [read_text $netlist]]]
    set used [lmap cell $used {string trim $cell}]
    if {[llength $used] == 0} {error "no kit cell in $netlist"}
    set cells [spice_cells $spice]
    lassign [blackboxes $cells [read_text $verilog] $used] ports outputs
    write_text [file join $work cell_ports.v] $ports

    # write_spice takes each cell's pin order from its blackbox; constants and
    # open pins get names that the conversion refuses or checks
    set script [join [list \
        "read_verilog -lib [file join $work cell_ports.v]" \
        "read_verilog $netlist" \
        "hierarchy -check -top fas_seq" \
        "setattr -mod -unset top fas_seq" \
        "write_spice -neg CONST0 -pos CONST1 -nc_prefix OPEN [file join $work fas_seq_yosys.sp]"] \
        "; "]
    run write_spice [file join $work write_spice.log] yosys -q -p $script
    lassign [instances [read_text [file join $work fas_seq_yosys.sp]] $cells $outputs] \
        body transistors counts

    set stand_in [join [dict values $pins]]
    set open [regexp -all {\mNOPEN} $body]
    set text [join [list \
        "* fas_seq_cells.sp : written by scripts/seq_cells.tcl; do not edit" \
        "* rtl/fas_seq.sv through the flow (flow/config.mk) to 6_final.v, [dict size $counts]\
            kinds of the kit's cells, $transistors transistors, $open open outputs" \
        "" \
        ".subckt fas_seq $stand_in VDDD VSS" \
        "* the cells' own supply, so that their current can be read alone" \
        "VSEQ VDDD VDDS 0" \
        "$body.ends fas_seq"] \n]
    write_text $target $text\n
    puts "seq_cells: $target, [llength [split [string trim $body] \n]] cells, $transistors\
        transistors, $open open outputs"
    dict for {cell count} $counts {puts [format "  %-18s %3d" $cell $count]}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch seq_cells::main message]} {
        puts stderr "seq_cells: $message"
        exit 1
    }
}
