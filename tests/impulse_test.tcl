source [file join $root scripts impulse.tcl]

# clock numbers and 25 states a line, each state decaying from 1 mV
proc write_impulse {path clocks {garble -1}} {
    set fd [open $path w]
    for {set n 0} {$n <= $clocks} {incr n} {
        set values [lrepeat 25 [format %.12e [expr {1e-3 * 0.9 ** $n}]]]
        if {$n == $garble} {
            lset values 7 "1.2.3e-4"
        }
        puts $fd "$n [join $values { }]"
    }
    close $fd
}

test impulse-decays {
    set dir [file join $root build tests impulse]
    set result [exec tclsh [file join $root scripts impulse.tcl] $dir]
    foreach state {v1 i2 w3 i4 v5} {
        set peaks {}
        foreach start {0 8 16 32} {
            expect_true "peak after $start from $state printed" \
                {[regexp "peak_after_${start}_from_$state = (\\S+)" $result -> peak]}
            lappend peaks $peak
        }
        expect_true "kick on $state present at release" {[lindex $peaks 0] >= 1.0}
        expect_true "peaks from $state do not grow" {
            [lindex $peaks 3] <= [lindex $peaks 2] && [lindex $peaks 2] <= [lindex $peaks 1]
            && [lindex $peaks 1] <= [lindex $peaks 0]
        }
    }
    foreach start {0 8 16 32} {
        expect_true "peak after $start printed" {[regexp "peak_after_$start = (\\S+)" $result]}
    }
}

test impulse-read-known {
    set dir [file join $root build tests impulse_read]
    file mkdir $dir
    write_impulse [file join $dir impulse.txt] 200
    set peaks [impulse_peaks [read_impulse [file join $dir impulse.txt] 200] 1e-3 {0 8}]
    expect_near "peak after 0" [dict get $peaks 0 w3] 1.0 1e-9
    expect_near "peak after 8" [dict get $peaks 8 w3] [expr {0.9 ** 8}] 1e-9
}

test impulse-read-garbled {
    set dir [file join $root build tests impulse_read]
    file mkdir $dir
    set path [file join $dir impulse.txt]
    write_impulse $path 200 40
    expect_error "garbled value" "*line 41 *not numeric*" {
        read_impulse $path 200
    }
    write_impulse $path 150
    expect_error "short record" "*150 clocks, fewer than 200*" {
        read_impulse $path 200
    }
    file delete $path
    expect_error "no record" "*impulse.txt*" {
        read_impulse $path 200
    }
}
