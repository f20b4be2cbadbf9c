# value of the last .param line that sets name, as ngspice takes it
proc last_parameter {text name} {
    set value ""
    foreach line [split $text \n] {
        if {[string match -nocase .end $line]} break
        regexp -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)" $line -> value
    }
    return $value
}

proc write_filter_deck {dir header} {
    file mkdir $dir
    set fd [open [file join $dir header.spice] w]
    puts $fd $header
    close $fd
    close [open [file join $dir cells.spice] w]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_HEADER) [file join $dir header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $dir cells.spice]
    set child [interp create]
    try {
        $child eval [list set argv0 [info script]]
        $child eval [list source [file join $::root scripts model.tcl]]
        set path [$child eval {write_deck filter benches/filter.sp}]
    } finally {
        interp delete $child
        unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

test filter-deck-takes-run-parameters {
    set dir [file join $root build tests filter_deck]
    set text [write_filter_deck $dir "* tt\n.param vdd=1.8\n.param source_resistance=10k\n.param duty=0.45"]
    expect_true "source resistance of the run" {[last_parameter $text source_resistance] eq "10k"}
    expect_true "duty of the run" {[last_parameter $text duty] eq "0.45"}
    expect_true "deck body ahead of the parameters" {[string first "rsource source in" $text] < [string last ".param duty" $text]}
}

test filter-deck-keeps-its-defaults {
    set dir [file join $root build tests filter_deck_defaults]
    set text [write_filter_deck $dir "* tt\n.param vdd=1.8\n.param MC_MM_SWITCH=0"]
    expect_true "default source resistance" {[last_parameter $text source_resistance] eq "1k"}
    expect_true "default duty" {[last_parameter $text duty] eq "0.5"}
    expect_true "model parameters once" {[regexp -all -nocase {\.param mc_mm_switch} $text] == 1}
}
