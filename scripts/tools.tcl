# ==========================================================================
# tools.tcl : install or check Debian tools of a make target
# ==========================================================================

set missing {}
foreach pair $argv {
    if {![regexp {^([^=]+)=([^=]+)$} $pair -> command package]} {
        puts stderr "tools: '$pair' is not COMMAND=PACKAGE"
        exit 2
    }
    if {[auto_execok $command] eq ""} {lappend missing $command $package}
}
if {![llength $missing]} {exit 0}

set packages [lsort -unique [dict values $missing]]
if {[exec id -u] != 0} {
    puts stderr "tools: [join [dict keys $missing] {, }] not installed; as root run\
        apt-get install [join $packages]"
    exit 1
}
puts "tools: installing [join $packages] from Debian"
if {[catch {
    exec apt-get update -q >@ stdout 2>@ stderr
    exec env DEBIAN_FRONTEND=noninteractive apt-get install -y -q {*}$packages >@ stdout 2>@ stderr
} message]} {
    puts stderr "tools: apt-get failed: $message"
    exit 1
}
foreach {command package} $missing {
    if {[auto_execok $command] eq ""} {
        puts stderr "tools: $package is installed but $command is still not on the path"
        exit 1
    }
}
