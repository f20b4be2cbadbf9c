source [file join [file dirname [file normalize [info script]]] model.tcl]

set states {v1 i2 w3 i4 v5}
set impulse_clocks 200
set impulse_kick 1e-3

# one row a clock from clock 0, each with the five states of the five kicked instances
proc read_impulse {path clocks} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != 26} {
            error "line $number of [file tail $path] has [llength $fields] fields, not 26"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "line $number of [file tail $path] has a value that is not numeric: $value"
            }
        }
        if {[lindex $fields 0] != [llength $rows]} {
            error "line $number of [file tail $path] holds clock [lindex $fields 0], not [llength $rows]"
        }
        lappend rows [lrange $fields 1 end]
    }
    if {[llength $rows] <= $clocks} {
        error "[file tail $path] holds [expr {max([llength $rows] - 1, 0)}] clocks, fewer than $clocks"
    }
    return $rows
}

# largest |state| of any state at or after each start clock, per unit kick, for each kicked state
proc impulse_peaks {rows kick starts} {
    global states
    set peaks [dict create]
    foreach start $starts {
        foreach state $states {
            set first [expr {5 * [lsearch -exact $states $state]}]
            set peak 0.0
            foreach row [lrange $rows $start end] {
                foreach value [lrange $row $first $first+4] {
                    set peak [expr {max($peak, abs($value) / $kick)}]
                }
            }
            dict set peaks $start $state $peak
        }
    }
    return $peaks
}

if {[info script] ne $::argv0} {
    return
}

if {[catch {
    set dir [file join $root build impulse]
    if {$argc > 0} {
        set dir [file normalize [lindex $argv 0]]
    }
    file mkdir $dir
    set ::env(SIGNOFF_DIR) $dir

    # The ideal ladder decays slowest, so its peaks bound those of the built ladder. The BIAS_OK
    # delay is the model's default, since write_parameters needs one and this bench has no model.
    set parameters [dict create trim_step 0.0 bias_ok_delay_ns 5000.0]
    foreach j {1 2 3 4 5} {
        dict set parameters gain$j 1e6
        dict set parameters settling$j 0.0
    }
    write_parameters [capacitor_table] $parameters \
        [dict create {int CLOCKS} $impulse_clocks {real KICK} $impulse_kick]

    file delete [file join $dir impulse.txt]
    run_model impulse_bench
    set rows [read_impulse [file join $dir impulse.txt] $impulse_clocks]

    set starts {0 8 16 32}
    set peaks [impulse_peaks $rows $impulse_kick $starts]
    foreach start $starts {
        foreach state $states {
            puts [format "peak_after_%d_from_%s = %.4f" $start $state [dict get $peaks $start $state]]
        }
    }
    foreach start $starts {
        puts [format "peak_after_%d = %.4f" $start [tcl::mathfunc::max {*}[dict values [dict get $peaks $start]]]]
    }
} message]} {
    puts stderr "impulse: $message"
    exit 1
}
