set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set benches {
    bench {
        top logic_bench
        figure failures
        seconds 600
        sources {tests/logic/logic_bench.sv model/mazelin_model.sv model/mazelin_filter.sv rtl/mazelin_cal.sv}
    }
    reset {
        top reset_bench
        figure reset_unknowns
        seconds 60
        sources {tests/logic/reset_bench.sv rtl/mazelin_cal.sv}
    }
}

proc read_text {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# compile and run one bench, and return its lines with the figure line last
proc run_bench {name dir} {
    global benches
    set top [dict get $benches $name top]
    set figure [dict get $benches $name figure]
    foreach source [dict get $benches $name sources] {
        if {![file readable $source]} {
            error "cannot read $source"
        }
    }

    set image [file join $dir $top.vvp]
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}[dict get $benches $name sources] 2>@1} message]} {
        error "iverilog failed on $top: $message"
    }

    # timeout ends a hung simulation with status 124
    set log [file join $dir $top.log]
    set failed [catch {exec timeout [dict get $benches $name seconds] vvp -n $image > $log 2>@1} message]
    set output [expr {[file exists $log] ? [read_text $log] : ""}]
    if {$failed} {
        error "vvp failed on $top: $message\n$output"
    }

    set lines {}
    set figures {}
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp "^$figure = (\\d+)\$" $line]} {
            lappend figures $line
        } elseif {[regexp {^\s*\w+\s*=\s*[-+0-9.eE]+\s*$} $line]} {
            error "$top printed a figure line that it should not: $line"
        } else {
            lappend lines $line
        }
    }
    if {[llength $figures] != 1} {
        error "$top printed [llength $figures] lines of $figure:\n$output"
    }
    lappend lines [lindex $figures 0]
    return $lines
}

set names $argv
if {[llength $names] == 0} {
    set names {bench reset}
}
foreach name $names {
    if {![dict exists $benches $name]} {
        puts stderr "logic: no bench $name, expected [join [dict keys $benches] { or }]"
        exit 2
    }
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir $::env(SIGNOFF_DIR)
    set scratch 0
} else {
    set dir [file join build logic-[pid]]
    set scratch 1
}
file mkdir $dir

# each bench runs even when another fails, and any failure fails the command
set status 0
foreach name $names {
    if {[catch {run_bench $name $dir} result]} {
        puts stderr "logic: $result"
        set status 1
    } else {
        puts [join $result \n]
    }
}

if {$scratch} {
    file delete -force $dir
}
exit $status
