proc write_values {path lines} {
    set fd [open $path w]
    puts $fd "row,where,value,unit,netlist"
    foreach line $lines {
        puts $fd $line
    }
    close $fd
}

proc compare_runs {args} {
    return [exec tclsh [file join $::root scripts compare_runs.tcl] {*}$args]
}

test compare-runs-known {
    set dir [file join $root build tests compare_runs]
    file mkdir $dir
    write_values [file join $dir before.csv] {
        gain_2k,tt,0.0334,dB,schematic
        gain_2k,ss_hot,0.0291,dB,schematic
        wakeup,tt,1.20,us,schematic
        wakeup,tt,2.50,us,schematic
        {comparator_offset,"tt, sigma of 20 samples",0.55231,mV,schematic}
        agreement_run_falls,tt,0.0,,schematic
    }
    write_values [file join $dir after.csv] {
        gain_2k,tt,0.0334,dB,schematic
        gain_2k,ss_hot,0.0301,dB,schematic
        wakeup,tt,1.10,us,schematic
        wakeup,tt,2.60,us,schematic
        {comparator_offset,"tt, sigma of 20 samples",0.55231,mV,schematic}
    }
    set table [compare_runs [file join $dir before.csv] [file join $dir after.csv]]
    expect_true "unchanged figure" {[string match "*``gain_2k``\n     - 0.0334\n     - 0.0291, now 0.0301\n     -\n*" $table]}
    expect_true "figure gone" {[string match "*``agreement_run_falls``\n     - 0, now none\n     -\n*" $table]}
    expect_true "range of several" {[string match "*``wakeup``\n     - 1.2 to 2.5, now 1.1 to 2.6\n*" $table]}
    expect_true "statistic by corner" {[string match "*``comparator_offset``\n     - 0.5523\n*" $table]}
}

test compare-runs-garbled {
    set dir [file join $root build tests compare_runs_garbled]
    file mkdir $dir
    write_values [file join $dir before.csv] {gain_2k,tt,0.03.4,dB,schematic}
    write_values [file join $dir after.csv] {gain_2k,tt,0.0334,dB,schematic}
    expect_error "garbled value" "*not numeric*" {
        compare_runs [file join $dir before.csv] [file join $dir after.csv]
    }
    expect_error "missing file" "*cannot read*" {
        compare_runs [file join $dir missing.csv] [file join $dir after.csv]
    }
}
