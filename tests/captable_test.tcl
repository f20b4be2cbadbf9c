source [file join $root scripts ladder.tcl]

set listed [ladder::read_prototype [file join $root design prototype.txt]]
set written [ladder::from_units [ladder::read_netlist [file join $root netlist capacitors.spice]] 8]

# A resonator blocks its far node where the path through the inductor integrator cancels the
# coupling capacitor, at 4 sin^2(pi f / fs) = (into_far * into_inductor) / (cint * coupling).
proc resonator_notch {table into_far into_inductor cint coupling} {
    set ratio [expr {[dict get $table $into_far] * [dict get $table $into_inductor] \
        / ([dict get $table $cint] * [dict get $table $coupling])}]
    return [expr {128000.0 / acos(-1.0) * asin(sqrt($ratio) / 2.0)}]
}

test captable-prototype-listed {
    set f [ladder::figures [ladder::table_from_prototype $listed 0] 1 400]
    expect_near "ripple of the listed prototype" [dict get $f ripple_db] 0.250 0.005
    expect_near "attenuation from 4590 Hz" [dict get $f atten_4590_db] 24.4 0.1
}

test captable-prototype-notches {
    set fixed $listed
    dict set fixed L4 0.7974
    set notches [ladder::notches [ladder::table_from_prototype $fixed 0] 1]
    expect_true "two notches" {[llength $notches] == 2}
    expect_near "L4 C4 notch" [lindex $notches 0] [expr {3400.0 / sqrt(0.7974 * 0.6351)}] 1.0
    expect_near "L2 C2 notch" [lindex $notches 1] [expr {3400.0 / sqrt(1.1626 * 0.2070)}] 1.0
}

test captable-correction-lowers-ripple {
    set fixed $listed
    dict set fixed L4 0.7974
    set corrected [ladder::figures [ladder::table_from_prototype $fixed 1] 0 400]
    set plain [ladder::figures [ladder::table_from_prototype $fixed 0] 0 400]
    expect_near "corrected ripple" [dict get $corrected ripple_db] 0.120 0.005
    expect_near "uncorrected ripple" [dict get $plain ripple_db] 0.182 0.005
}

test captable-netlist-notches {
    set notches [ladder::notches $written]
    expect_true "two notches" {[llength $notches] == 2}
    expect_near "I4 resonator notch" [lindex $notches 0] \
        [resonator_notch $written b5_i4 b4_w3 cint4 k5_w3] 2.0
    expect_near "I2 resonator notch" [lindex $notches 1] \
        [resonator_notch $written b3_i2 b2_v1 cint2 k3_v1] 2.0
}

test captable-netlist-gain-2k {
    expect_near "gain at 2 kHz" [ladder::gain_db $written 2000.0] 0.0 0.05
}

test captable-netlist-targets {
    set f [ladder::figures $written 0 1000]
    expect_true "ripple at most 0.08 dB" {[dict get $f ripple_db] <= 0.08}
    expect_true "attenuation from 4590 Hz at least 34 dB" {[dict get $f atten_4590_db] >= 34.0}
    expect_true "attenuation at 5 kHz at least 36 dB" {[dict get $f atten_5k_db] >= 36.0}
}

test captable-netlist-scaled {
    foreach peak [ladder::state_peaks $written] state $ladder::states {
        expect_true "peak gain of $state at most 1.05" {$peak <= 1.05}
    }
}

# built with +V3 on the middle integrator, every coupling enters with the wrong sign
test captable-coupling-sign {
    set wrong $written
    foreach name {k1_w3 k3_v1 k3_v5 k5_w3} {
        dict set wrong $name [expr {-[dict get $written $name]}]
    }
    set f [ladder::figures $wrong 0 200]
    expect_true "the wrong sign loses the 5 kHz attenuation" {[dict get $f atten_5k_db] < 10.0}
}

test captable-prototype-missing {
    expect_error "missing file" "prototype: cannot read*" {
        ladder::read_prototype [file join $root tests cases no_such_prototype.txt]
    }
}

test captable-prototype-garbled {
    expect_error "garbled value" "prototype: line 4 has no positive value for C2" {
        ladder::read_prototype [file join $root tests cases prototype_garbled.txt]
    }
    expect_error "missing element" "prototype: C3 is missing" {
        ladder::read_prototype [file join $root tests cases prototype_without_c3.txt]
    }
    expect_error "unknown element" "prototype: line 9 names an unknown element L3" {
        ladder::read_prototype [file join $root tests cases prototype_unknown_element.txt]
    }
}

test captable-netlist-garbled {
    expect_error "capacitor missing from the netlist" "netlist: capacitor k5_w3 is missing" {
        ladder::read_netlist [file join $root tests cases capacitors_without_k5.spice]
    }
}
