# a process busy until its own CPU time reaches 1.5 s, in a run folder, timed by the sampler
test bench-cpu-busy-process {
    set dir [file join $root build tests bench_cpu]
    file delete -force $dir
    file mkdir [file join $dir spec busy run1]
    set busy [file join $dir busy.tcl]
    set fd [open $busy w]
    puts $fd {
        proc ticks {} {
            set fd [open /proc/self/stat]
            set stat [read $fd]
            close $fd
            set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
            return [expr {[lindex $fields 11] + [lindex $fields 12]}]
        }
        while {[ticks] < 150} {}
    }
    close $fd
    set pid [exec sh -c "cd [file join $dir spec busy run1] && tclsh $busy" &]
    set result [exec tclsh [file join $root scripts bench_cpu.tcl] $pid $dir]
    expect_true "one group" {[llength [split [string trim $result] \n]] == 1}
    expect_true "named by its folder" {[lindex $result 0] eq "spec/busy"}
    expect_true "CPU time up to its last sample" {[lindex $result 1] > 0.9 && [lindex $result 1] <= 1.5}
}

test bench-cpu-usage {
    expect_error "no folder" "*usage*" {
        exec tclsh [file join $root scripts bench_cpu.tcl] 1
    }
}
