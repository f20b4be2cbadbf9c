# usage: tclsh scripts/netlist.tcl ?cell ...?

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
set outdir [file join $root build xschem]
file mkdir $outdir

# xschem can exit early with no netlist when HOME has no .xschem folder, so an unset or
# read-only HOME is replaced by one in build/
if {![info exists ::env(HOME)] || $::env(HOME) eq "" || ![file writable $::env(HOME)]} {
    set ::env(HOME) [file join $root build home]
}
file mkdir [file join $::env(HOME) .xschem]

if {[llength $argv]} {
    set cells $argv
} else {
    set cells {}
    foreach path [lsort [glob -nocomplain -directory [file join $root xschem] *.sch]] {
        lappend cells [file rootname [file tail $path]]
    }
}

foreach cell $cells {
    set schematic [file join $root xschem $cell.sch]
    if {![file exists $schematic]} {
        puts stderr "netlist: no schematic $schematic"
        exit 1
    }
    set netlist [file join $outdir $cell.spice]
    file delete -force $netlist
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set top_is_subckt 1; set undo_type memory} \
            -o $outdir $schematic 2>@1} log]} {
        puts stderr "netlist: xschem failed on $cell\n$log"
        exit 1
    }
    if {![file exists $netlist] || ![regexp -line {^\.subckt } [read [set fd [open $netlist]]][close $fd]]} {
        puts stderr "netlist: xschem wrote no subcircuit for $cell"
        exit 1
    }
    puts "netlist: $cell"
}
