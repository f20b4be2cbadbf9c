# usage: tclsh scripts/comparator_core_post.tcl threshold|trim

set mode [lindex $argv 0]
if {$mode ni {threshold trim}} {
    puts stderr "comparator_core_post: mode must be threshold or trim"
    exit 1
}
set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]

# rows of time, OUT - VCM, p2e and comp_out
proc read_rows {path} {
    set fd [open $path]
    set rows {}
    foreach line [split [read $fd] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 6} {
            close $fd
            error "[file tail $path] has a line of [llength $line] fields"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $fd
                error "[file tail $path] has a value that is not numeric: $value"
            }
        }
        lassign $line t difference - p2e - decision
        lappend rows [list $t $difference $p2e $decision]
    }
    close $fd
    if {[llength $rows] < 2} {
        error "[file tail $path] holds no waveform"
    }
    return $rows
}

# The comparator samples OUT - VCM where p2e falls. The decision on that sample is held until
# the next fall of p2e, so comp_out at each fall belongs to the sample before it.
proc samples {rows half} {
    set result {}
    set previous {}
    set sample {}
    foreach row $rows {
        if {$previous ne ""} {
            lassign $previous t0 x0 p0 d0
            lassign $row t1 x1 p1 d1
            if {$p0 >= $half && $p1 < $half} {
                set share [expr {($p0 - $half) / ($p0 - $p1)}]
                set t [expr {$t0 + $share * ($t1 - $t0)}]
                set x [expr {$x0 + $share * ($x1 - $x0)}]
                set d [expr {$d0 + $share * ($d1 - $d0)}]
                if {$sample ne ""} {
                    lappend result [list {*}$sample [expr {$d >= $half ? 1 : 0}]]
                }
                set sample [list $t $x]
            }
        }
        set previous $row
    }
    return $result
}

if {[catch {
    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set half [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set rows [read_rows [file join $dir $mode.txt]]
    set decided [samples $rows $half]
    if {[llength $decided] < 20} {
        error "only [llength $decided] decisions in $mode.txt"
    }
} message]} {
    puts stderr "comparator_core_post: $message"
    exit 1
}

# comp_out must agree with the sign of OUT - VCM wherever the difference exceeds 1 mV
set wrong 0
set high_above 0
set low_below 0
foreach entry $decided {
    lassign $entry t x d
    if {$x > 1e-3} {
        if {$d} { incr high_above } else { incr wrong }
    } elseif {$x < -1e-3} {
        if {$d} { incr wrong } else { incr low_below }
    }
}

if {$mode eq "threshold"} {
    # OUT leaves VCM after the release, so the search starts once OUT is 2 mV below it.
    # Thresholds are halfway between the samples on either side of each flip.
    set flips {}
    set previous {}
    set started 0
    foreach entry $decided {
        lassign $entry t x d
        if {!$started} {
            if {$x < -2e-3} {
                set started 1
                set previous $entry
            }
            continue
        }
        if {$d != [lindex $previous 2]} {
            set middle [expr {0.5 * ($x + [lindex $previous 1])}]
            set step [expr {abs($x - [lindex $previous 1])}]
            lappend flips [list $d $middle $step $t]
        }
        set previous $entry
    }
    if {[llength $flips] < 2 || [lindex $flips 0 0] != 1 || [lindex $flips 1 0] != 0} {
        puts stderr "comparator_core_post: no rise and fall of the decision in that order\
            ([llength $flips] flips after OUT was 2 mV below VCM)"
        exit 1
    }
    lassign [lindex $flips 0] - up up_step up_time
    lassign [lindex $flips 1] - down down_step down_time
    puts [format "threshold_up_mv = %.4f" [expr {1e3 * abs($up)}]]
    puts [format "threshold_down_mv = %.4f" [expr {1e3 * abs($down)}]]
    puts [format "signed_threshold_up_mv = %.4f" [expr {1e3 * $up}]]
    puts [format "signed_threshold_down_mv = %.4f" [expr {1e3 * $down}]]
    puts [format "step_up_mv = %.4f" [expr {1e3 * $up_step}]]
    puts [format "step_down_mv = %.4f" [expr {1e3 * $down_step}]]
    puts [format "flip_up_us = %.2f" [expr {1e6 * $up_time}]]
    puts [format "flip_down_us = %.2f" [expr {1e6 * $down_time}]]
    puts "extra_flips = [expr {[llength $flips] - 2}]"
    puts "sign_errors = $wrong"
    exit 0
}

puts "sign_errors = $wrong"
puts "decisions_high_above = $high_above"
puts "decisions_low_below = $low_below"
