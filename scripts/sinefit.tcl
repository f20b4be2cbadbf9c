package require math::linearalgebra

namespace eval sinefit {
    variable pi [expr {acos(-1.0)}]
}

# two numeric columns, time and value, as ngspice wrdata writes them
proc sinefit::read_samples {path} {
    if {![file readable $path]} {
        error "sinefit: cannot read $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set times {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] < 2} {
            error "sinefit: line $number of $path has no value: $line"
        }
        lassign $line t v
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "sinefit: line $number of $path is not numeric: $line"
        }
        if {[llength $times] && $t <= [lindex $times end]} {
            error "sinefit: time does not increase at line $number of $path"
        }
        lappend times $t
        lappend values $v
    }
    if {[llength $times] < 2} {
        error "sinefit: $path holds no waveform"
    }
    return [list $times $values]
}

# value at time t by linear interpolation, from index hint on
proc sinefit::interpolate {times values t hintName} {
    upvar $hintName k
    set n [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "sinefit: time $t lies outside the waveform"
    }
    while {$k < $n - 2 && [lindex $times $k+1] < $t} {
        incr k
    }
    set t0 [lindex $times $k]
    set t1 [lindex $times $k+1]
    set v0 [lindex $values $k]
    set v1 [lindex $values $k+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# one sample in each of the last count periods, at offset into the period
proc sinefit::held_samples {times values period offset count} {
    set end [lindex $times end]
    set last [expr {int(floor(($end - $offset) / $period + 1e-9))}]
    set first [expr {$last - $count + 1}]
    if {$first < 0 || $first * $period + $offset < [lindex $times 0]} {
        error "sinefit: the waveform is shorter than $count periods"
    }
    set hint 0
    set sample_times {}
    set sample_values {}
    for {set n $first} {$n <= $last} {incr n} {
        set t [expr {$n * $period + $offset}]
        lappend sample_times $t
        lappend sample_values [interpolate $times $values $t hint]
    }
    return [list $sample_times $sample_values]
}

# least-squares fit of DC and one sine at each frequency
proc sinefit::fit {times values frequencies} {
    variable pi
    set count [llength $times]
    if {$count != [llength $values]} {
        error "sinefit: [llength $values] values for $count times"
    }
    set unknowns [expr {1 + 2 * [llength $frequencies]}]
    if {$count < 2 * $unknowns} {
        error "sinefit: $count samples are too few for $unknowns unknowns"
    }
    foreach f $frequencies {
        if {![string is double -strict $f] || $f <= 0} {
            error "sinefit: bad frequency $f"
        }
    }

    # model, one row a sample
    set model {}
    foreach t $times v $values {
        if {![string is double -strict $v]} {
            error "sinefit: value $v is not numeric"
        }
        set row [list 1.0]
        foreach f $frequencies {
            set w [expr {2.0 * $pi * $f * $t}]
            lappend row [expr {cos($w)}] [expr {sin($w)}]
        }
        lappend model $row
    }

    # least squares by the singular value decomposition
    set singular [lindex [math::linearalgebra::determineSVD $model] 1]
    if {[tcl::mathfunc::min {*}$singular] < 1e-6 * [tcl::mathfunc::max {*}$singular]} {
        error "sinefit: the frequencies cannot be told apart in these samples"
    }
    set x [math::linearalgebra::leastSquaresSVD $model $values]

    set amplitudes {}
    set phases {}
    foreach {a b} [lrange $x 1 end] {
        lappend amplitudes [expr {hypot($a, $b)}]
        lappend phases [expr {atan2(-$b, $a)}]
    }
    return [dict create dc [lindex $x 0] amplitudes $amplitudes phases $phases]
}

package provide sinefit 1.0
