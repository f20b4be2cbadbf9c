# one line of an ngspice wrdata record, the time before each value
proc puts_record {fd t values} {
    set line {}
    foreach v $values {
        lappend line [format %.9e $t] $v
    }
    puts $fd [join $line " "]
}

# synthetic wake-up record: five PD falls, release 5 us after each, the bias within 5% of its
# reference 3 us after each fall, V5 held 20 mV high until 20 us after release, and I2 high
# only around 0.9 of each period, where it is not held
proc write_wakeup {path {falls {2e-6 50e-6 631.953e-6 1213.906e-6 1795.859e-6}} {garble 0} {dip 0} {decay 0}} {
    set period [expr {1.0 / 128000.0}]
    set mid 0.9
    set fd [open $path w]
    set rises {40e-6 620e-6 1200e-6 1780e-6}

    # edges compared on the grid index, so that rounding of the times cannot move them
    set fall_steps [lmap f $falls {expr {round($f / 0.1e-6)}}]
    set rise_steps [lmap r $rises {expr {round($r / 0.1e-6)}}]
    for {set k 0} {$k <= 23300} {incr k} {
        set t [expr {$k * 0.1e-6}]
        set fall -1
        foreach f $falls step $fall_steps {
            if {$step <= $k} {set fall [expr {$step * 0.1e-6}]}
        }
        set pd [expr {$k < [lindex $fall_steps 0] ? 1.8 : 0.0}]
        foreach r $rise_steps f [lrange $fall_steps 1 end] {
            if {$f ne "" && $k >= $r && $k < $f} {set pd 1.8}
        }
        set release [expr {$fall + 5e-6}]
        set rst [expr {$pd > 0.9 || $t < $release ? 1.8 : 0.0}]
        set bias [expr {$pd > 0.9 ? 0.0 : 0.087 * (1.0 - exp(-($t - $fall) / 1e-6))}]
        set v5 [expr {$t >= $release && $t < $release + 20e-6 ? $mid + 0.02 : $mid}]
        set phase [expr {fmod($t, $period) / $period}]
        set i2 [expr {$phase > 0.85 && $phase < 0.95 ? $mid + 0.05 : $mid}]
        set w3 [expr {$decay && $t >= $release ? $mid - 0.03 * exp(-($t - $release) / 50e-6) : $mid}]
        set values [list $pd $rst $bias 0.087 $mid $i2 $w3 $mid $v5 $mid 64]
        if {$garble && $k == 500} {
            lset values 4 "1.2.3"
        }
        puts_record $fd $t $values

        # PD back below mid-rail for 0.4 ns just after each rise
        if {$dip && $k in $rise_steps} {
            puts_record $fd [expr {$t + 0.4e-9}] [lreplace $values 0 0 0.5]
            puts_record $fd [expr {$t + 0.8e-9}] $values
        }
    }
    close $fd
}

proc run_post {script dir {environment {}}} {
    return [exec env SIGNOFF_DIR=$dir {*}$environment tclsh [file join $::root scripts $script]]
}

test wakeup-post-known-answer {
    set dir [file join $root build tests wakeup_post]
    file mkdir $dir
    write_wakeup [file join $dir wakeup.txt] {2e-6 50e-6 631.9e-6 1213.9e-6 1795.9e-6}
    set result [run_post wakeup_post.tcl $dir {SIGNOFF_VDD=1.8}]
    set period [expr {1.0 / 128000.0}]
    set figures [regexp -all -inline {wakeup_us = (\S+)} $result]
    expect_true "four wake-ups" {[llength $figures] == 8}
    foreach {match figure} $figures fall {50e-6 631.9e-6 1213.9e-6 1795.9e-6} {
        set release [expr {$fall + 5e-6}]
        set last [expr {(ceil(($release + 20e-6) / $period - 0.9) - 1 + 0.9) * $period}]
        expect_near "wake-up after the fall at $fall" $figure [expr {($last - $fall) * 1e6}] 0.01
    }
}

# W3 kicked 30 mV low at each release and back with a time constant of 50 us
test wakeup-post-kick-and-distance {
    set dir [file join $root build tests wakeup_post_kick]
    file mkdir $dir
    write_wakeup [file join $dir wakeup.txt] {2e-6 50e-6 631.9e-6 1213.9e-6 1795.9e-6} 0 0 1
    set result [run_post wakeup_post.tcl $dir {SIGNOFF_VDD=1.8}]
    set period [expr {1.0 / 128000.0}]
    set phases [regexp -all -inline {release_phase = (\S+)} $result]
    set kicks [regexp -all -inline {kick_w3_mv = (\S+)} $result]
    set v5 [regexp -all -inline {kick_v5_mv = (\S+)} $result]
    expect_true "four wake-ups" {[llength $phases] == 8 && [llength $kicks] == 8 && [llength $v5] == 8}
    foreach {match phase} $phases {match kick} $kicks {match high} $v5 fall {50e-6 631.9e-6 1213.9e-6 1795.9e-6} {
        set release [expr {$fall + 5e-6}]
        set first [expr {(ceil($release / $period - 0.9) + 0.9) * $period}]
        expect_near "phase of the fall at $fall" $phase [expr {fmod($fall, $period) / $period}] 0.001
        expect_near "kick of W3 after the fall at $fall" $kick [expr {30.0 * exp(-($first - $release) / 50e-6)}] 0.01
        expect_near "kick of V5 after the fall at $fall" $high 20.0 0.01
    }
    foreach clocks {8 16 32} {
        set figures [lmap {match value} [regexp -all -inline "distance_after_${clocks}_mv = (\\S+)" $result] {set value}]
        expect_true "distance after $clocks clocks at each wake-up" {[llength $figures] == 4}
        set expected [lmap fall {50e-6 631.9e-6 1213.9e-6 1795.9e-6} {
            set release [expr {$fall + 5e-6}]
            set held [expr {(ceil(($release + $clocks * $period) / $period - 0.9) + 0.9) * $period}]
            expr {30.0 * exp(-($held - $release) / 50e-6)}
        }]
        foreach figure $figures value $expected {
            expect_near "distance after $clocks clocks" $figure $value 0.01
        }
    }
}

test wakeup-post-dip-of-pd {
    set dir [file join $root build tests wakeup_post_dip]
    file mkdir $dir
    write_wakeup [file join $dir wakeup.txt] {2e-6 50e-6 631.9e-6 1213.9e-6 1795.9e-6} 0 1
    set dipped [regexp -all -inline {wakeup_us = (\S+)} [run_post wakeup_post.tcl $dir {SIGNOFF_VDD=1.8}]]
    write_wakeup [file join $dir wakeup.txt] {2e-6 50e-6 631.9e-6 1213.9e-6 1795.9e-6}
    set plain [regexp -all -inline {wakeup_us = (\S+)} [run_post wakeup_post.tcl $dir {SIGNOFF_VDD=1.8}]]
    expect_true "four wake-ups and the same figures" {[llength $dipped] == 8 && $dipped eq $plain}
}

test wakeup-post-garbled {
    set dir [file join $root build tests wakeup_post_garbled]
    file mkdir $dir
    write_wakeup [file join $dir wakeup.txt] {2e-6 50e-6 631.953e-6 1213.906e-6 1795.859e-6} 1
    expect_error "garbled value" "*not numeric*" {
        run_post wakeup_post.tcl $dir {SIGNOFF_VDD=1.8}
    }
    write_wakeup [file join $dir wakeup.txt] {2e-6 50e-6 631.953e-6 1213.906e-6}
    expect_error "a wake-up missing" "*found 4 releases of PD, expected 5*" {
        run_post wakeup_post.tcl $dir {SIGNOFF_VDD=1.8}
    }
    file delete [file join $dir wakeup.txt]
    expect_error "no record" "*wakeup.txt*" {
        run_post wakeup_post.tcl $dir {SIGNOFF_VDD=1.8}
    }
}

# Coarse wake-up record with a point every 0.5 us. RST falls between the points 5.0 and 5.5 us
# after each fall of PD, V1 is 15 mV high at the first point after that, and the bias error
# decays from 10% with a time constant of 1 us.
proc write_coarse_wakeup {path} {
    set falls {2e-6 50e-6 632e-6 1214e-6 1796e-6}
    set rises {40e-6 620e-6 1200e-6 1780e-6}
    set mid 0.9
    set fd [open $path w]
    for {set k 0} {$k <= 4660} {incr k} {
        set t [expr {$k * 0.5e-6}]
        set fall 0
        foreach f $falls {
            if {round($f / 0.5e-6) <= $k} {set fall [expr {round($f / 0.5e-6)}]}
        }
        set pd [expr {$k < 4 ? 1.8 : 0.0}]
        foreach r $rises f [lrange $falls 1 end] {
            if {$k >= round($r / 0.5e-6) && $k < round($f / 0.5e-6)} {set pd 1.8}
        }
        set after [expr {$k - $fall}]
        set rst [expr {$pd > 0.9 || $after <= 10 ? 1.8 : 0.0}]
        set error [expr {$pd > 0.9 ? 1.0 : 0.10 * exp(-$after * 0.5)}]
        set v1 [expr {$pd < 0.9 && $after == 11 ? $mid + 0.015 : $mid}]
        puts_record $fd $t [list $pd $rst [expr {0.087 * (1.0 - $error)}] 0.087 $v1 $mid $mid $mid $mid $mid 64]
    }
    close $fd
}

test wakeup-post-between-points {
    set dir [file join $root build tests wakeup_post_coarse]
    file mkdir $dir
    write_coarse_wakeup [file join $dir wakeup.txt]
    set result [run_post wakeup_post.tcl $dir {SIGNOFF_VDD=1.8}]
    set releases [regexp -all -inline {release_us = (\S+)} $result]
    set figures [regexp -all -inline {wakeup_us = (\S+)} $result]
    expect_true "four wake-ups" {[llength $figures] == 8}

    # the bias error is 10% exp(-0.5) and 10% exp(-1) at the points either side of 5%
    set high [expr {0.10 * exp(-0.5) - 0.05}]
    set low [expr {0.10 * exp(-1.0) - 0.05}]
    set crossing [expr {0.5 + 0.5 * $high / ($high - $low)}]
    foreach {match release} $releases {match figure} $figures {
        expect_near "release between the points" $release 5.25 0.001
        expect_near "bias back within 5% between the points" $figure $crossing 0.001
    }
}

# a run log with the OTA noise of each integrator
proc write_noise_log {path values} {
    set fd [open $path w]
    puts $fd "Circuit: mazelin output noise estimate"
    foreach value $values integrator {1 2 3 4 5} {
        if {$value ne ""} {
            puts $fd "ota_noise_uv_$integrator = $value"
        }
    }
    close $fd
}

test noise-post-amplifier-gain {
    set dir [file join $root build tests noise_post]
    file mkdir $dir
    source [file join $root scripts ladder.tcl]
    set table [ladder::from_units [ladder::read_netlist [file join $root netlist capacitors.spice]] 8]
    set gain [expr {[ladder::injection_gain $table 1 1.0] * [ladder::switched_capacitance $table 1]}]
    write_noise_log [file join $dir run.log] {10 0 0 0 0}
    set result [run_post noise_post.tcl $dir {SIGNOFF_TEMP=27}]
    regexp {ota_noise_uvrms = (\S+)} $result -> amplifiers
    expect_near "integ1 noise through its offset gain" $amplifiers [expr {10.0 * $gain}] 0.01
    write_noise_log [file join $dir run.log] {0 0 0 0 10}
    set result [run_post noise_post.tcl $dir {SIGNOFF_TEMP=27}]
    regexp {ota_noise_uvrms = (\S+)} $result -> amplifiers
    set gain [expr {[ladder::injection_gain $table 5 1.0] * [ladder::switched_capacitance $table 5] + 1.0}]
    expect_near "integ5 noise through its offset gain" $amplifiers [expr {10.0 * $gain}] 0.01
}

test noise-post-temperature {
    set dir [file join $root build tests noise_post]
    file mkdir $dir
    write_noise_log [file join $dir run.log] {0 0 0 0 0}
    regexp {ktc_noise_uvrms = (\S+)} [run_post noise_post.tcl $dir {SIGNOFF_TEMP=26.85}] -> cold
    regexp {ktc_noise_uvrms = (\S+)} [run_post noise_post.tcl $dir {SIGNOFF_TEMP=326.85}] -> hot
    expect_near "kT/C noise at twice the temperature" [expr {$hot / $cold}] [expr {sqrt(2.0)}] 0.001
}

test noise-post-missing {
    set dir [file join $root build tests noise_post_missing]
    file mkdir $dir
    write_noise_log [file join $dir run.log] {5 5 "" 5 5}
    expect_error "an integrator missing" "*no OTA noise of integ3*" {
        run_post noise_post.tcl $dir {SIGNOFF_TEMP=27}
    }
    file delete [file join $dir run.log]
    expect_error "no run log" "*run.log*" {
        run_post noise_post.tcl $dir {SIGNOFF_TEMP=27}
    }
}

# synthetic comparator record: OUT - VCM ramps up and down by 0.4 mV a clock, p2e falls at
# each CLK rise, and comp_out shows the decision on a sample from 0.03 of the period after it
proc comparator_difference {clocks} {
    if {$clocks < 50} {
        return [expr {-6e-3 + 0.4e-3 * $clocks}]
    }
    return [expr {14e-3 - 0.4e-3 * ($clocks - 50)}]
}

proc write_comparator {path threshold {wrong_sample -1} {garble 0}} {
    set period [expr {1.0 / 128000.0}]
    set fd [open $path w]
    for {set k 0} {$k <= 7800} {incr k} {
        set t [expr {$k * 0.1e-6}]
        set clocks [expr {$t / $period}]
        set phase [expr {$clocks - floor($clocks)}]
        set sample [expr {int(floor($clocks)) - ($phase < 0.03 ? 1 : 0)}]
        set high [expr {[comparator_difference $sample] > $threshold}]
        if {$sample == $wrong_sample} {
            set high [expr {!$high}]
        }
        set values [list [comparator_difference $clocks] [expr {$phase > 0.5 ? 1.8 : 0.0}] \
            [expr {$sample >= 0 && $high ? 1.8 : 0.0}]]
        if {$garble && $k == 300} {
            lset values 0 "0.1.2"
        }
        puts_record $fd $t $values
    }
    close $fd
}

proc run_comparator_post {dir mode} {
    return [exec env SIGNOFF_DIR=$dir SIGNOFF_VDD=1.8 \
        tclsh [file join $::root scripts comparator_core_post.tcl] $mode]
}

test comparator-post-threshold {
    set dir [file join $root build tests comparator_post]
    file mkdir $dir
    write_comparator [file join $dir threshold.txt] 0.3e-3
    set result [run_comparator_post $dir threshold]
    regexp {signed_threshold_up_mv = (\S+)} $result -> up
    regexp {signed_threshold_down_mv = (\S+)} $result -> down
    expect_near "threshold rising" $up 0.2 0.01
    expect_near "threshold falling" $down 0.2 0.01
    expect_true "no extra flips" {[string match "*extra_flips = 0*" $result]}
    expect_true "no sign errors" {[string match "*sign_errors = 0*" $result]}
}

test comparator-post-wrong-decision {
    set dir [file join $root build tests comparator_post_wrong]
    file mkdir $dir
    write_comparator [file join $dir threshold.txt] 0.3e-3 30
    set result [run_comparator_post $dir threshold]
    expect_true "two extra flips" {[string match "*extra_flips = 2*" $result]}
    expect_true "one sign error" {[string match "*sign_errors = 1*" $result]}
    file copy -force [file join $dir threshold.txt] [file join $dir trim.txt]
    set result [run_comparator_post $dir trim]
    expect_true "one sign error in the trim record" {[string match "*sign_errors = 1*" $result]}
}

test comparator-post-garbled {
    set dir [file join $root build tests comparator_post_garbled]
    file mkdir $dir
    write_comparator [file join $dir threshold.txt] 0.3e-3 -1 1
    expect_error "garbled value" "*not numeric*" {
        run_comparator_post $dir threshold
    }
    file delete [file join $dir threshold.txt]
    expect_error "no record" "*threshold.txt*" {
        run_comparator_post $dir threshold
    }
    expect_error "unknown mode" "*mode must be*" {
        run_comparator_post $dir offset
    }
}
