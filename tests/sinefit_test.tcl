source [file join $root scripts sinefit.tcl]

# two tones sampled once a clock period, as the filter bench holds them
proc tone_samples {dc a2k phase2k a5k phase5k {count 256}} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {1e-3 + ($n + 0.9) / 128000.0}]
        lappend times $t
        lappend values [expr {$dc + $a2k * cos(2 * $pi * 2000 * $t + $phase2k) + $a5k * cos(2 * $pi * 5000 * $t + $phase5k)}]
    }
    return [list $times $values]
}

proc write_waveform {path times values} {
    set fd [open $path w]
    foreach t $times v $values {
        puts $fd [format "%.9e %.9e" $t $v]
    }
    close $fd
}

test sinefit-known-tones {
    lassign [tone_samples 0.9 0.3 0.4 0.0042 -1.1] times values
    set fit [sinefit::fit $times $values {2000 5000}]
    expect_near "dc" [dict get $fit dc] 0.9 1e-9
    expect_near "2 kHz amplitude" [lindex [dict get $fit amplitudes] 0] 0.3 1e-9
    expect_near "5 kHz amplitude" [lindex [dict get $fit amplitudes] 1] 0.0042 1e-9
    expect_near "2 kHz phase" [lindex [dict get $fit phases] 0] 0.4 1e-7
    expect_near "5 kHz phase" [lindex [dict get $fit phases] 1] -1.1 1e-6
}

test sinefit-tone-order {
    lassign [tone_samples 0.0 0.0042 0.0 0.3 0.0] times values
    set fit [sinefit::fit $times $values {5000 2000}]
    expect_near "first amplitude is the 5 kHz tone" [lindex [dict get $fit amplitudes] 0] 0.3 1e-9
    expect_near "second amplitude is the 2 kHz tone" [lindex [dict get $fit amplitudes] 1] 0.0042 1e-9
}

test sinefit-sign {
    lassign [tone_samples 0.0 -0.3 0.0 0.0 0.0] times values
    set fit [sinefit::fit $times $values {2000 5000}]
    expect_near "an inverted tone has phase pi" [expr {abs([lindex [dict get $fit phases] 0])}] [expr {acos(-1.0)}] 1e-9
}

# a staircase that changes in the first half of each period and holds in the second
test sinefit-held-edge {
    set times {}
    set values {}
    set period [expr {1.0 / 128000.0}]
    for {set n 0} {$n < 300} {incr n} {
        set held [expr {$n % 2 ? 1.0 : -1.0}]
        lappend times [expr {$n * $period}] [expr {($n + 0.45) * $period}] \
            [expr {($n + 0.55) * $period}] [expr {($n + 0.99) * $period}]
        lappend values 0.0 0.0 $held $held
    }
    lassign [sinefit::held_samples $times $values $period [expr {0.9 * $period}] 256] sample_times samples
    expect_true "256 samples" {[llength $samples] == 256}
    expect_true "every sample is a held level" {[lsort -unique [lmap v $samples {expr {abs($v)}}]] eq "1.0"}
    lassign [sinefit::held_samples $times $values $period [expr {0.2 * $period}] 256] sample_times samples
    expect_true "the other edge gives the transition level" {[lsort -unique $samples] eq "0.0"}
}

test sinefit-missing-file {
    expect_error "missing waveform" "sinefit: cannot read*" {
        sinefit::read_samples [file join $root tests cases no_such_waveform.txt]
    }
}

test sinefit-garbled-file {
    expect_error "garbled line" "sinefit: line 3 of * is not numeric*" {
        sinefit::read_samples [file join $root tests cases waveform_garbled.txt]
    }
    expect_error "empty file" "sinefit: * holds no waveform" {
        sinefit::read_samples [file join $root tests cases waveform_empty.txt]
    }
}

test sinefit-too-short {
    lassign [tone_samples 0.0 0.3 0.0 0.01 0.0 4] times values
    expect_error "too few samples" "sinefit: 4 samples are too few*" {
        sinefit::fit $times $values {2000 5000}
    }
    expect_error "waveform shorter than the window" "sinefit: the waveform is shorter than 256 periods" {
        sinefit::held_samples $times $values [expr {1.0 / 128000.0}] 0.0 256
    }
}

# the filter bench's own measurement on a known attenuation
test filter-post-known-gain {
    set dir [file join $root build tests filter_post]
    file mkdir $dir
    set pi [expr {acos(-1.0)}]
    set times {}
    set source {}
    set out {}
    for {set n 0} {$n < 40000} {incr n} {
        set t [expr {$n * 0.1e-6}]
        lappend times $t
        lappend source [expr {0.9 + 0.3 * sin(2 * $pi * 2000 * $t) + 0.3 * sin(2 * $pi * 5000 * $t)}]
        lappend out [expr {0.9 + 0.3 * 0.5 * sin(2 * $pi * 2000 * $t + 0.3) + 0.3 * 0.005 * sin(2 * $pi * 5000 * $t - 1.0)}]
    }
    write_waveform [file join $dir out.txt] $times $out
    write_waveform [file join $dir source.txt] $times $source
    set result [exec env SIGNOFF_DIR=$dir tclsh [file join $root scripts filter_post.tcl]]
    regexp {gain_2k_db = (\S+)} $result -> gain
    regexp {atten_5k_db = (\S+)} $result -> atten
    expect_near "gain at 2 kHz" $gain [expr {20 * log10(0.5)}] 0.001
    expect_near "attenuation at 5 kHz" $atten [expr {20 * log10(0.5 / 0.005)}] 0.01
}

test filter-post-missing-waveform {
    set dir [file join $root build tests filter_post_missing]
    file delete -force $dir
    file mkdir $dir
    expect_error "no waveform" "*sinefit: cannot read*" {
        exec env SIGNOFF_DIR=$dir tclsh [file join $root scripts filter_post.tcl]
    }
}

# OUT moves 4 mV in the transfer phase and holds 3 mV lower, except in one period where it
# stands 6 mV below its held level at the end of the transfer phase
test filter-post-settling {
    set dir [file join $root build tests filter_post_settling]
    file mkdir $dir
    set pi [expr {acos(-1.0)}]
    set period [expr {1.0 / 128000.0}]
    set times {}
    set source {}
    set out {}
    for {set n 0} {$n < 520} {incr n} {
        set step [expr {$n == 400 ? -0.006 : 0.003}]
        foreach phase {0.05 0.495 0.505 0.95} {
            set t [expr {($n + $phase) * $period}]
            set tone [expr {0.3 * sin(2 * $pi * 2000 * ($n + 0.5) * $period)}]
            set held [expr {0.9 + 0.5 * $tone}]
            lappend times $t
            lappend source [expr {0.9 + $tone}]
            lappend out [expr {$phase < 0.5 ? $held + $step : $held}]
        }
    }
    write_waveform [file join $dir out.txt] $times $out
    write_waveform [file join $dir source.txt] $times $source
    set result [exec env SIGNOFF_DIR=$dir tclsh [file join $root scripts filter_post.tcl]]
    expect_true "settling printed" {[regexp {out_settling_mv = (\S+)} $result -> settling]}
    expect_near "settling error" $settling 6.0 0.05
}
