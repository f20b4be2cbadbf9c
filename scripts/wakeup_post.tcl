set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sinefit.tcl]

set clock 128000.0
set period [expr {1.0 / $clock}]
set names {pd rst bias reference v1 i2 w3 i4 v5 vcm window}

set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
if {[catch {
    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set mid [expr {$::env(SIGNOFF_VDD) / 2.0}]

    # wrdata writes a time and a value for every vector
    set fd [open [file join $dir wakeup.txt]]
    set rows {}
    foreach line [split [read $fd] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 * [llength $names]} {
            error "wakeup.txt has a line of [llength $line] fields"
        }
        set row [list [lindex $line 0]]
        foreach {t v} $line {
            if {![string is double -strict $v]} {
                error "wakeup.txt has a value that is not numeric: $v"
            }
            lappend row $v
        }
        lappend rows $row
    }
    close $fd
    if {[llength $rows] < 100} {
        error "wakeup.txt holds no waveform"
    }
    set times [lmap row $rows {lindex $row 0}]
    foreach name $names index [lsearch -all $names *] {
        set columns($name) [lmap row $rows {lindex $row [expr {$index + 1}]}]
    }

    # the deck's window in clocks, a constant source
    set window [expr {round([lindex $columns(window) 0])}]
    if {$window < 1 || abs([lindex $columns(window) end] - $window) > 1e-6} {
        error "wakeup.txt holds no window of whole clocks"
    }
} message]} {
    puts stderr "wakeup_post: $message"
    exit 1
}

# Every falling edge of PD starts a wake-up, unless PD is back above mid-rail within 100 ns.
# Trapezoidal integration can ring PD back across mid-rail for a nanosecond as it rises, and
# such a dip is no release.
set wakeups {}
set previous [lindex $rows 0 1]
set fall ""
foreach row $rows {
    lassign $row t pd
    if {$previous > $mid && $pd <= $mid} {
        set fall $t
    } elseif {$previous <= $mid && $pd > $mid && $fall ne ""} {
        if {$t - $fall >= 100e-9} {
            lappend wakeups $fall
        }
        set fall ""
    }
    set previous $pd
}
if {$fall ne "" && [lindex $rows end 0] - $fall >= 100e-9} {
    lappend wakeups $fall
}
# the first release starts the filter for the tone, the other four are measured
if {[llength $wakeups] != 5} {
    puts stderr "wakeup_post: found [llength $wakeups] releases of PD, expected 5"
    exit 1
}
set wakeups [lrange $wakeups 1 end]

# The release is where RST crosses mid-rail, read between the points on either side, so that it
# does not depend on where the time step falls across the edge.
foreach start $wakeups {
    set release ""
    set previous ""
    foreach row $rows {
        if {[lindex $row 0] > $start && [lindex $row 2] < $mid} {
            lassign $previous t0 pd0 rst0
            lassign $row t1 pd1 rst1
            set release [expr {$t0 + ($t1 - $t0) * ($rst0 - $mid) / ($rst0 - $rst1)}]
            break
        }
        set previous $row
    }
    if {$release eq ""} {
        puts stderr "wakeup_post: the integrators never left reset after PD fell at $start"
        exit 1
    }
    set end [expr {$release + $window * $period}]
    if {$end > [lindex $rows end 0]} {
        puts stderr "wakeup_post: the run ends before $window clocks after the release at $release"
        exit 1
    }

    # Last time outside the bands: the bias 5% from its reference at every point, and each state
    # 10 mV from mid-rail at every point while in reset, then at the end of each phase in which
    # it is held. The switching steps within a phase are not a state. A return into a band is
    # read between the points on either side of it, as the release is.
    set last $start
    set previous_time ""
    set previous_excess {}
    foreach row $rows {
        lassign $row t pd rst bias reference v1 i2 w3 i4 v5
        if {$t < $start} continue
        if {$t > $end} break
        if {$reference < 1e-3} {
            puts stderr "wakeup_post: the forced-on reference of the bias is off at $t"
            exit 1
        }
        set excess [list [expr {abs($bias / $reference - 1.0) - 0.05}]]
        if {$t < $release} {
            foreach v [list $v1 $i2 $w3 $i4 $v5] {
                lappend excess [expr {abs($v - $mid) - 0.010}]
            }
        }
        foreach now $excess before [lrange $previous_excess 0 [llength $excess]-1] {
            if {$now > 0} {
                set last $t
            } elseif {$before ne "" && $before > 0} {
                set crossing [expr {$previous_time + ($t - $previous_time) * $before / ($before - $now)}]
                set last [expr {max($last, $crossing)}]
            }
        }
        set previous_time $t
        set previous_excess $excess
    }
    # Each state at the end of each phase in which it is held. The kick is the change of the
    # state against VCM from the last point in reset to the first of these after the release,
    # and the distance after clock N the largest of any state from mid-rail from N periods after
    # the release to the end of the window.
    set distances [dict create 8 0.0 16 0.0 32 0.0]
    set reset_index [lsearch -exact -real $times [lindex $previous 0]]
    foreach state {v1 i2 w3 i4 v5} offset {0.9 0.4 0.9 0.4 0.9} {
        set hint 0
        set values $columns($state)
        set kick ""
        for {set n [expr {int(floor($release / $period))}]} {$n * $period + $offset * $period <= $end} {incr n} {
            set t [expr {($n + $offset) * $period}]
            if {$t < $release} continue
            set value [sinefit::interpolate $times $values $t hint]
            set distance [expr {abs($value - $mid)}]
            if {$kick eq ""} {
                set vcm_hint 0
                set kick [expr {abs(($value - [sinefit::interpolate $times $columns(vcm) $t vcm_hint])
                    - ([lindex $values $reset_index] - [lindex $columns(vcm) $reset_index]))}]
            }
            if {$distance > 0.010 && $t > $last} {
                set last $t
            }
            dict for {clocks largest} $distances {
                if {$t >= $release + $clocks * $period} {
                    dict set distances $clocks [expr {max($largest, $distance)}]
                }
            }
        }
        puts [format "kick_%s_mv = %.3f" $state [expr {1000.0 * $kick}]]
    }
    puts [format "release_phase = %.3f" [expr {fmod($start, $period) / $period}]]
    puts [format "release_us = %.3f" [expr {($release - $start) * 1e6}]]
    puts [format "wakeup_us = %.3f" [expr {($last - $start) * 1e6}]]
    dict for {clocks largest} $distances {
        if {$clocks < $window} {
            puts [format "distance_after_%d_mv = %.3f" $clocks [expr {1000.0 * $largest}]]
        }
    }
}
