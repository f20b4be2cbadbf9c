set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sinefit.tcl]

set clock 128000.0
set period [expr {1.0 / $clock}]
set capacitors {
    cint1 b1_in b1_v1 b1_i2 k1_w3
    cint2 b2_v1 b2_w3
    cint3 b3_i2 b3_i4 k3_v1 k3_v5
    cint4 b4_w3 b4_v5
    cint5 b5_i4 b5_v5 k5_w3
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc write_text {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# units of each capacitor, counted by instance in the netlist of the table script
proc capacitor_table {} {
    global root capacitors
    set table [dict create]
    foreach line [split [read_text [file join $root netlist capacitors.spice]] \n] {
        if {[regexp {^x(\w+)_[0-9]+ \S+ \S+ sky130_fd_pr__cap_mim_m3_1 } $line -> name]} {
            dict incr table $name
        }
    }
    foreach name [dict keys $table] {
        if {$name ni $capacitors} {
            error "capacitors.spice holds $name, which the model does not know"
        }
    }
    foreach name $capacitors {
        if {![dict exists $table $name]} {
            error "capacitors.spice holds no $name"
        }
    }
    return $table
}

# The deck's own lines without its title and its includes, then again before .end each header
# parameter that the deck gives a default (source_resistance, duty), since the last .param
# wins. ngspice reads a repeated parameter only inside braces.
proc deck_body {deck header {edits {}}} {
    set text ""
    set defaults {}
    foreach line [lrange [split $deck \n] 1 end] {
        if {[string match -nocase .include* $line] || [string match -nocase .end $line]} continue
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name]} {
            lappend defaults [string tolower $name]
        }
        append text [string map $edits $line] \n
    }
    foreach line [split $header \n] {
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name] && [string tolower $name] in $defaults} {
            append text $line \n
        }
    }
    append text ".end\n"
    return $text
}

# the corner's header, the loads, the core, the cells, the deck without its title and its own
# includes, and the parameters that the deck gives defaults
proc write_deck {name deck {edits {}}} {
    global root
    set dir [setting SIGNOFF_DIR]
    set header [read_text [setting SIGNOFF_HEADER]]
    set text "mazelin $name\n"
    append text $header \n
    append text ".include [file join $root netlist loads.spice]\n"
    foreach line [split [read_text [file join $root netlist mazelin_core.spice]] \n] {
        if {![string match -nocase .include* $line]} {
            append text $line \n
        }
    }
    append text ".include [setting SIGNOFF_NETLIST]\n"
    append text [deck_body [read_text [file join $root $deck]] $header $edits]
    write_text [file join $dir $name.sp] $text
    return [file join $dir $name.sp]
}

proc run_deck {name deck {edits {}}} {
    set dir [setting SIGNOFF_DIR]
    write_deck $name $deck $edits

    set log [file join $dir $name.log]
    set failed [catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1} message]
    set output [read_text $log]
    if {$failed} {
        error "ngspice failed on $name.sp: [string range $message 0 200], see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small|singular matrix} $line]} {
            error "ngspice reports in $name.log: [string trim $line]"
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "$name.log: $key is not numeric: $value"
            }
            dict set figures $key $value
        }
    }
    return $figures
}

proc figure {figures name source} {
    if {![dict exists $figures $name]} {
        error "$source printed no $name"
    }
    return [dict get $figures $name]
}

# wrdata columns: a time and a value for each vector
proc read_columns {path count} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 * $count} {
            error "line $number of [file tail $path] has [llength $line] fields, not [expr {2 * $count}]"
        }
        set row [list [lindex $line 0]]
        foreach {t v} $line {
            if {![string is double -strict $v]} {
                error "line $number of [file tail $path] has a value that is not numeric: $v"
            }
            lappend row $v
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "[file tail $path] holds no waveform"
    }
    return $rows
}

# time at which column falls through level after being above it
proc release_time {rows column level} {
    set above 0
    foreach row $rows {
        set v [lindex $row $column]
        if {$v > $level} {
            set above 1
        } elseif {$above} {
            return [lindex $row 0]
        }
    }
    error "the integrators were never released"
}

proc first_rise {rows column level} {
    foreach row $rows {
        if {[lindex $row $column] > $level} {
            return [lindex $row 0]
        }
    }
    error "BIAS_OK never rose"
}

# value of column at time t by linear interpolation
proc value_at {rows column t} {
    set previous {}
    foreach row $rows {
        if {[lindex $row 0] >= $t} {
            if {$previous eq ""} {
                return [lindex $row $column]
            }
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $row
    }
    error "time $t lies beyond the waveform"
}

# held values, one a period from the first period that starts after release
proc held_values {rows column release offset count} {
    global period
    set first [expr {int(ceil($release / $period))}]
    set values {}
    for {set n $first} {$n < $first + $count} {incr n} {
        lappend values [value_at $rows $column [expr {$n * $period + $offset}]]
    }
    return $values
}

proc gain_parameters {} {
    set figures [run_deck gain benches/model_gain.sp]
    set result [dict create]
    foreach j {1 2 3 4 5} {
        set gain [figure $figures gain$j gain.sp]
        if {$gain < 10} {
            error "OTA $j has a DC gain of $gain"
        }
        dict set result gain$j $gain
    }
    return $result
}

# Each integrator's differential step against the step of the same charge balance with the
# OTA's DC gain alone. The shortfall is the settling error of the transfer. The first transfer
# after release is left out, since its branch sampled through the release.
proc settling_parameters {table gains} {
    global period
    dict with table {}
    run_deck settling benches/model_settling.sp
    set vdd [setting SIGNOFF_VDD]
    set rows [read_columns settling.txt 11]
    set release [release_time $rows 1 [expr {$vdd / 2.0}]]
    set drive 0.4

    set total1 [expr {$cint1 + $b1_in + $b1_v1 + $b1_i2 + $k1_w3}]
    set total2 [expr {$cint2 + $b2_v1 + $b2_w3}]
    set total3 [expr {$cint3 + $b3_i2 + $b3_i4 + $k3_v1 + $k3_v5}]
    set total4 [expr {$cint4 + $b4_w3 + $b4_v5}]
    set total5 [expr {$cint5 + $b5_i4 + $b5_v5 + $k5_w3}]

    set result [dict create]
    foreach j {1 2 3 4 5} offset {0.9 0.4 0.9 0.4 0.9} {
        set a [dict get $gains gain$j]
        set plus [held_values $rows [expr {2 * $j}] $release [expr {$offset * $period}] 6]
        set minus [held_values $rows [expr {2 * $j + 1}] $release [expr {$offset * $period}] 6]
        set differences [lmap p $plus m $minus {expr {$p - $m}}]
        set shortfalls {}
        for {set k 1} {$k < 4} {incr k} {
            set d [lindex $differences $k]
            set next [lindex $differences $k+1]
            switch $j {
                1 {set ideal [expr {($d * ($cint1 * (1 + 1.0 / $a) + $k1_w3 / $a) + $b1_in * $drive)
                                    / ($cint1 + $total1 / $a + $b1_v1)}]}
                2 {set ideal [expr {($d * $cint2 * (1 + 1.0 / $a) + $b2_v1 * $drive)
                                    / ($cint2 + $total2 / $a)}]}
                3 {set ideal [expr {($d * ($cint3 * (1 + 1.0 / $a) + ($k3_v1 + $k3_v5) / $a) + $b3_i4 * $drive)
                                    / ($cint3 + $total3 / $a)}]}
                4 {set ideal [expr {($d * $cint4 * (1 + 1.0 / $a) - $b4_w3 * $drive)
                                    / ($cint4 + $total4 / $a)}]}
                5 {set ideal [expr {($d * ($cint5 * (1 + 1.0 / $a) + $k5_w3 / $a) + $b5_i4 * $drive)
                                    / ($cint5 + $total5 / $a + $b5_v5)}]}
            }
            if {abs($ideal - $d) < 1e-3} {
                error "integ$j steps by less than 1 mV"
            }
            lappend shortfalls [expr {1.0 - ($next - $d) / ($ideal - $d)}]
        }
        dict set result settling$j [expr {([tcl::mathop::+ {*}$shortfalls]) / [llength $shortfalls]}]
    }
    return $result
}

# trim charge per code from V1 at codes 31 and 0, whose damping branch holds it at the charge
# over b1_v1, and the delay of BIAS_OK from the release of PD
proc trim_parameters {table} {
    global period
    set cint1 [dict get $table cint1]
    set b1_v1 [dict get $table b1_v1]
    run_deck trim benches/model_trim.sp
    set vdd [setting SIGNOFF_VDD]
    set rows [read_columns trim.txt 4]
    set release [release_time $rows 1 [expr {$vdd / 2.0}]]
    set bias_ok [first_rise $rows 4 [expr {$vdd / 2.0}]]

    # transfer n dumps in the p1 of period n what the DAC took in the p2 before it
    set change 42.975e-6
    set first [expr {int(ceil($release / $period))}]
    set high {}
    set low {}
    for {set n [expr {$first + 1}]} {($n + 0.9) * $period < [lindex $rows end 0]} {incr n} {
        set before [expr {[value_at $rows 2 [expr {($n - 0.1) * $period}]] - [value_at $rows 3 [expr {($n - 0.1) * $period}]]}]
        set after [expr {[value_at $rows 2 [expr {($n + 0.9) * $period}]] - [value_at $rows 3 [expr {($n + 0.9) * $period}]]}]
        set charge [expr {($cint1 + $b1_v1) * $after - $cint1 * $before}]
        set sampling [expr {($n - 0.5) * $period}]
        if {$sampling < $change - 100e-9} {
            lappend high $charge
        } elseif {$sampling > $change + 100e-9} {
            lappend low $charge
        }
    }
    if {[llength $high] < 2 || [llength $low] < 2} {
        error "trim.txt holds too few transfers at codes 31 and 0"
    }
    set mean_high [expr {[tcl::mathop::+ {*}$high] / [llength $high]}]
    set mean_low [expr {[tcl::mathop::+ {*}$low] / [llength $low]}]
    return [dict create \
        trim_step [expr {($mean_high - $mean_low) / 31.0}] \
        bias_ok_delay_ns [expr {($bias_ok - 2.005e-6) * 1e9}]]
}

proc write_parameters {table parameters extra} {
    set filter {}
    foreach name [dict keys $table] {
        lappend filter ".[string toupper $name]([dict get $table $name])"
    }
    foreach j {1 2 3 4 5} {
        lappend filter ".GAIN$j\([format %.6g [dict get $parameters gain$j]])"
        lappend filter ".SETTLING$j\([format %.6g [dict get $parameters settling$j]])"
    }
    lappend filter ".TRIM_STEP([format %.6g [dict get $parameters trim_step]])"
    set model [concat $filter [list ".BIAS_OK_DELAY_NS([format %.1f [dict get $parameters bias_ok_delay_ns]])"]]
    set text "`define FILTER_PARAMETERS [join $filter {, }]\n"
    append text "`define MODEL_PARAMETERS [join $model {, }]\n"
    dict for {name value} $extra {
        append text "localparam $name = $value;\n"
    }
    write_text [file join [setting SIGNOFF_DIR] parameters.svh] $text
}

proc run_model {bench} {
    global root
    set dir [setting SIGNOFF_DIR]
    set sources [lmap file [list model/mazelin_filter.sv model/mazelin_model.sv rtl/mazelin_cal.sv model/$bench.sv] {
        file join $root $file
    }]
    set program [file join $dir $bench.vvp]
    if {[catch {exec iverilog -g2012 -I $dir -o $program {*}$sources 2>@1} message]} {
        error "iverilog failed on $bench: $message"
    }
    set log [file join $dir $bench.log]
    set failed [catch {exec -ignorestderr sh -c "cd [list $dir] && vvp -n [list $program]" > $log 2>@1} message]
    set output [read_text $log]
    if {$failed || [regexp {FATAL|ERROR} $output]} {
        error "the model failed in $bench: [string range $output end-300 end]"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# fitted amplitude of IN and OUT for each tone, from the rows that the model wrote
proc tone_gains {path} {
    set data [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 5} {
            error "line $number of [file tail $path] has [llength $line] fields"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "line $number of [file tail $path] is not numeric"
            }
        }
        lassign $line k frequency t in out
        dict lappend data $k [list $frequency $t $in $out]
    }
    set gains {}
    foreach k [lsort -integer [dict keys $data]] {
        set rows [dict get $data $k]
        set frequency [lindex $rows 0 0]
        set times [lmap row $rows {lindex $row 1}]
        set in [lindex [dict get [sinefit::fit $times [lmap row $rows {lindex $row 2}] [list $frequency]] amplitudes] 0]
        set out [lindex [dict get [sinefit::fit $times [lmap row $rows {lindex $row 3}] [list $frequency]] amplitudes] 0]
        lappend gains [list $frequency [expr {20.0 * log10($out / $in)}]]
    }
    return $gains
}

proc model_bench {} {
    set table [capacitor_table]
    set gains [gain_parameters]
    set parameters [dict merge $gains [settling_parameters $table $gains] [trim_parameters $table]]
    set sweep 120
    write_parameters $table $parameters [dict create {int SWEEP_POINTS} $sweep {int STOP_POINTS} 66]
    set figures [run_model model_bench]
    set gains [tone_gains model_tones.txt]
    set response {}
    foreach point [lrange $gains 0 end-1] {
        append response [format "%.3f %.5f\n" {*}$point]
    }
    write_text response.txt $response

    set levels [lmap point [lrange $gains 0 $sweep-1] {lindex $point 1}]
    dict for {name value} $parameters {
        puts [format "%s = %.6g" $name $value]
    }
    puts [format "ripple_db = %.4f" [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]]
    puts [format "gain_2k_db = %.4f" [lindex $gains end 1]]
    puts [format "wakeup_cal_ms = %.3f" [figure $figures wakeup_cal_ms model_bench]]
    puts [format "trim_step_out_mv = %.4f" [figure $figures trim_step_out_mv model_bench]]
}

# The offsets of this sample from the transistor offset benches. Settling is left at zero here,
# since an incomplete transfer does not move a DC offset.
proc calibration_bench {} {
    set table [capacitor_table]
    set parameters [dict merge [gain_parameters] [trim_parameters $table]]
    foreach j {1 2 3 4 5} {
        dict set parameters settling$j 0.0
    }
    set offsets [run_deck ota_offset benches/ota_offset.sp]
    set comparator [run_deck comparator_offset benches/comparator_offset.sp]
    set extra [dict create]
    foreach j {1 2 3 4 5} {
        set offset [figure $offsets offset_integ${j}_mv ota_offset.sp]
        dict set extra "real OFFSET$j" [format %.6e [expr {$offset * 1e-3}]]
        puts [format "offset_integ%d_mv = %.4f" $j $offset]
    }
    set offset [figure $comparator offset_mv comparator_offset.sp]
    dict set extra "real COMPARATOR_OFFSET" [format %.6e [expr {$offset * 1e-3}]]
    puts [format "comparator_offset_mv = %.4f" $offset]
    write_parameters $table $parameters $extra
    set figures [run_model calibration_bench]

    puts [format "trim_step = %.6g" [dict get $parameters trim_step]]
    puts "code = [figure $figures code calibration_bench]"
    set trimmed [figure $figures offset_trimmed_signed_mv calibration_bench]
    set untrimmed [figure $figures offset_untrimmed_signed_mv calibration_bench]
    puts [format "offset_trimmed_signed_mv = %.4f" $trimmed]
    puts [format "offset_untrimmed_signed_mv = %.4f" $untrimmed]
    puts [format "offset_trimmed_mv = %.4f" [expr {abs($trimmed)}]]
    puts [format "offset_untrimmed_mv = %.4f" [expr {abs($untrimmed)}]]
}

# The whole core on the filter deck, then the model with the block parameters of the same
# corner on the same two tones from the same release. Both are fitted over the same last 256
# held samples, so the start transient that both carry cancels.
proc filter_bench {} {
    global root period
    set figures [run_deck filter benches/filter.sp]
    set post [exec tclsh [file join $root scripts filter_post.tcl]]
    foreach line [split $post \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    set transistors [figure $figures gain_2k_db filter_post.tcl]
    set first [figure $figures fit_first_period filter_post.tcl]
    set last [figure $figures fit_last_period filter_post.tcl]

    set table [capacitor_table]
    set gains [gain_parameters]
    set parameters [dict merge $gains [settling_parameters $table $gains] [trim_parameters $table]]
    set vdd [setting SIGNOFF_VDD]
    set release [release_time [read_columns rst.txt 1] 1 [expr {$vdd / 2.0}]]
    write_parameters $table $parameters [dict create \
        {real RELEASE_NS} [format %.3f [expr {$release * 1e9}]] {int CLOCKS} [expr {$last + 2}]]
    run_model filter_bench

    set model_rows {}
    foreach line [split [read_text model_out.txt] \n] {
        if {[string trim $line] eq ""} continue
        lassign $line t in v5
        set n [expr {int(round($t / $period)) - 1}]
        if {$n >= $first && $n <= $last} {
            lappend model_rows [list $t $in $v5]
        }
    }
    set count [expr {$last - $first + 1}]
    if {[llength $model_rows] != $count} {
        error "the model wrote [llength $model_rows] of the $count held samples"
    }
    set times [lmap row $model_rows {lindex $row 0}]
    set in [lindex [dict get [sinefit::fit $times [lmap row $model_rows {lindex $row 1}] {2000.0 5000.0}] amplitudes] 0]
    set out [lindex [dict get [sinefit::fit $times [lmap row $model_rows {lindex $row 2}] {2000.0 5000.0}] amplitudes] 0]
    set model [expr {20.0 * log10($out / $in)}]

    foreach name {gain_2k_db atten_5k_db out_dc_v out_settling_mv idd_active_ua} {
        puts "$name = [figure $figures $name filter]"
    }
    puts [format "run_falls = %d" [expr {int(round([figure $figures run_falls filter.sp]))}]]
    puts [format "model_gain_2k_db = %.4f" $model]
    puts [format "gain_error_db = %.4f" [expr {abs($model - $transistors)}]]
}

if {[info script] ne $::argv0} {
    return
}

set mode [lindex $argv 0]
if {[catch {
    cd [setting SIGNOFF_DIR]
    switch $mode {
        model {model_bench}
        calibration {calibration_bench}
        filter {filter_bench}
        default {error "usage: tclsh scripts/model.tcl model|calibration|filter"}
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}
