set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests harness.tcl]

foreach path [lsort [glob [file join $root tests *_test.tcl]]] {
    source $path
}

# tests that fail today and stay in, with their reason
set misses [dict create]
set fd [open [file join $root tests misses.txt]]
foreach line [split [read $fd] \n] {
    if {[regexp {^(\S+)\s+(.+)$} [string trim $line] -> name reason]} {
        dict set misses $name $reason
    }
}
close $fd

set passed 0
set failed 0
set listed 0
foreach {name result message} $harness::results {
    if {$result eq "pass"} {
        incr passed
        if {[dict exists $misses $name]} {
            puts "PASS $name, listed as a miss: remove it from tests/misses.txt"
            incr failed
        } else {
            puts "PASS $name"
        }
    } elseif {[dict exists $misses $name]} {
        incr listed
        puts "MISS $name: $message ([dict get $misses $name])"
    } else {
        incr failed
        puts "FAIL $name: $message"
    }
}
dict for {name reason} $misses {
    if {[lsearch -exact $harness::results $name] < 0} {
        puts "FAIL $name is listed as a miss but no such test ran"
        incr failed
    }
}
puts "listed misses: $listed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
