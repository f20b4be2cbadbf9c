package require math::linearalgebra

namespace eval ladder {
    variable fs 128000.0
    variable edge 3400.0
    variable pi [expr {acos(-1.0)}]

    # state order V1 I2 W3 I4 V5, with W3 = -V3
    variable states {v1 i2 w3 i4 v5}
    variable integrators {1 2 3 4 5}

    # switched branches: capacitor, integrator, source, sign, form
    # A positive branch samples its source in the other phase and dumps it in the transfer phase
    # (non-inverting). A negative one connects its source in the transfer phase (inverting). The
    # damping branches read their own output, so they are delay-free.
    variable branches {
        b1_in 1 in  + 2.0
        b1_v1 1 v1  - 1.0
        b1_i2 1 i2  - 1.0
        b2_v1 2 v1  + 1.0
        b2_w3 2 w3  + 1.0
        b3_i2 3 i2  - 1.0
        b3_i4 3 i4  + 1.0
        b4_w3 4 w3  - 1.0
        b4_v5 4 v5  - 1.0
        b5_i4 5 i4  + 1.0
        b5_v5 5 v5  - 1.0
    }

    # unswitched coupling capacitors into a virtual ground always subtract
    variable couplings {
        k1_w3 1 w3
        k3_v1 3 v1
        k3_v5 3 v5
        k5_w3 5 w3
    }

    variable phase {1 p1 2 p2 3 p1 4 p2 5 p1}
}

proc ladder::state_index {name} {
    variable states
    return [lsearch -exact $states $name]
}

proc ladder::source_integrator {name} {
    return [expr {[state_index $name] + 1}]
}

# prototype file: one element a line, name and value, # for comments
proc ladder::read_prototype {path} {
    if {![file readable $path]} {
        error "prototype: cannot read $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set prototype [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[llength $line] != 2} {
            error "prototype: line $number is not 'name value': $line"
        }
        lassign $line name value
        if {$name ni {C1 L2 C2 C3 L4 C4 C5 Rs RL}} {
            error "prototype: line $number names an unknown element $name"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "prototype: line $number has no positive value for $name"
        }
        if {[dict exists $prototype $name]} {
            error "prototype: $name is given twice"
        }
        dict set prototype $name $value
    }
    foreach name {C1 L2 C2 C3 L4 C4 C5 Rs RL} {
        if {![dict exists $prototype $name]} {
            error "prototype: $name is missing"
        }
    }
    return $prototype
}

# capacitor table in units of Cu, before scaling
proc ladder::table_from_prototype {prototype {correction 1}} {
    variable fs
    variable edge
    variable pi
    set k [expr {$fs / (2.0 * $pi * $edge)}]
    dict with prototype {}
    set table [dict create]
    dict set table cint1 [expr {($C1 + $C2) * $k - ($correction ? 0.5 / $Rs : 0.0)}]
    dict set table cint2 [expr {$L2 * $k}]
    dict set table cint3 [expr {($C2 + $C3 + $C4) * $k}]
    dict set table cint4 [expr {$L4 * $k}]
    dict set table cint5 [expr {($C4 + $C5) * $k - ($correction ? 0.5 / $RL : 0.0)}]
    variable branches
    foreach {name integrator source sign value} $branches {
        dict set table $name $value
    }
    dict set table b1_in [expr {2.0 / $Rs}]
    dict set table b1_v1 [expr {1.0 / $Rs}]
    dict set table b5_v5 [expr {1.0 / $RL}]
    dict set table k1_w3 [expr {$C2 * $k}]
    dict set table k3_v1 [expr {$C2 * $k}]
    dict set table k3_v5 [expr {$C4 * $k}]
    dict set table k5_w3 [expr {$C4 * $k}]
    return $table
}

# each branch from source j into integrator i is multiplied by scale(i)/scale(j)
proc ladder::scale_table {table scales} {
    variable branches
    variable couplings
    set scaled $table
    foreach {name integrator source sign value} $branches {
        set into [lindex $scales [expr {$integrator - 1}]]
        set from [expr {$source eq "in" ? 1.0 : [lindex $scales [state_index $source]]}]
        dict set scaled $name [expr {[dict get $table $name] * $into / $from}]
    }
    foreach {name integrator source} $couplings {
        set into [lindex $scales [expr {$integrator - 1}]]
        set from [lindex $scales [state_index $source]]
        dict set scaled $name [expr {[dict get $table $name] * $into / $from}]
    }
    return $scaled
}

# complex solve of M x = b as the real system [Re -Im; Im Re] [Re x; Im x] = [Re b; Im b]
proc ladder::csolve {matrix rhs} {
    set n [llength $rhs]
    set upper {}
    set lower {}
    foreach row $matrix {
        set re [lmap value $row {lindex $value 0}]
        set im [lmap value $row {lindex $value 1}]
        lappend upper [concat $re [lmap v $im {expr {-$v}}]]
        lappend lower [concat $im $re]
    }
    set b [concat [lmap value $rhs {lindex $value 0}] [lmap value $rhs {lindex $value 1}]]
    # A zero pivot gives Inf or NaN rather than an error in Tcl, so the solution is checked.
    if {[catch {math::linearalgebra::solvePGauss [concat $upper $lower] $b} x]
            || [llength [lmap v $x {if {abs($v) < Inf} continue; set v}]]} {
        error "ladder: singular matrix"
    }
    return [lmap re [lrange $x 0 $n-1] im [lrange $x $n end] {list $re $im}]
}

# state responses to IN at frequency f: sampled LDI ladder, or the continuous prototype with
# analog = 1 (then the table must be uncorrected). With injection set to an integrator, the
# source is instead a charge of 1 (Cu times a volt) into its summing node at each transfer.
proc ladder::states_at {table f {analog 0} {injection 0}} {
    variable fs
    variable pi
    variable branches
    variable couplings
    set theta [expr {2.0 * $pi * $f / $fs}]
    if {$analog} {
        # (1 - 1/z) becomes s/fs and every half delay becomes 1
        set dr 0.0
        set di $theta
        set hr 1.0
        set hi 0.0
    } else {
        set dr [expr {1.0 - cos($theta)}]
        set di [expr {sin($theta)}]
        set hr [expr {cos($theta / 2.0)}]
        set hi [expr {-sin($theta / 2.0)}]
    }
    set matrix [lrepeat 5 [lrepeat 5 {0.0 0.0}]]
    set rhs [lrepeat 5 {0.0 0.0}]
    for {set i 0} {$i < 5} {incr i} {
        set c [dict get $table cint[expr {$i + 1}]]
        lset matrix $i $i [list [expr {$c * $dr}] [expr {$c * $di}]]
    }
    foreach {name integrator source sign unused} $branches {
        set c [dict get $table $name]
        set i [expr {$integrator - 1}]
        if {$sign eq "-"} {
            set c [expr {-$c}]
        }
        if {$source eq "in"} {
            if {!$injection} {
                lset rhs $i [list [expr {$c * $hr}] [expr {$c * $hi}]]
            }
            continue
        }
        set j [state_index $source]
        if {$j == $i} {
            set term [list $c 0.0]
        } else {
            set term [list [expr {$c * $hr}] [expr {$c * $hi}]]
        }
        lassign [lindex $matrix $i $j] mr mi
        lassign $term tr ti
        lset matrix $i $j [list [expr {$mr - $tr}] [expr {$mi - $ti}]]
    }
    foreach {name integrator source} $couplings {
        set c [dict get $table $name]
        set i [expr {$integrator - 1}]
        set j [state_index $source]
        lassign [lindex $matrix $i $j] mr mi
        lset matrix $i $j [list [expr {$mr + $c * $dr}] [expr {$mi + $c * $di}]]
    }
    if {$injection} {
        lset rhs [expr {$injection - 1}] {1.0 0.0}
    }
    return [csolve $matrix $rhs]
}

proc ladder::gain_db {table f {analog 0} {state v5}} {
    lassign [lindex [states_at $table $f $analog] [state_index $state]] re im
    return [expr {10.0 * log10($re * $re + $im * $im)}]
}

# magnitude of V5 for a unit charge into the summing node of an integrator
proc ladder::injection_gain {table integrator f} {
    lassign [lindex [states_at $table $f 0 $integrator] [state_index v5]] re im
    return [expr {hypot($re, $im)}]
}

# switched capacitance into each summing node, in Cu
proc ladder::switched_capacitance {table integrator} {
    variable branches
    set total 0.0
    foreach {name into source sign value} $branches {
        if {$into == $integrator} {
            set total [expr {$total + [dict get $table $name]}]
        }
    }
    return $total
}

proc ladder::frequencies {from to count {spacing lin}} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {double($k) / ($count - 1)}]
        if {$spacing eq "log"} {
            lappend list [expr {$from * pow($to / $from, $x)}]
        } else {
            lappend list [expr {$from + ($to - $from) * $x}]
        }
    }
    return $list
}

# peak gain of every state from IN, up to half the clock
proc ladder::state_peaks {table {analog 0} {from 20.0} {to 0} {count 400}} {
    variable fs
    if {$to == 0} {
        set to [expr {$fs / 2.0 - 100.0}]
    }
    set peaks {0.0 0.0 0.0 0.0 0.0}
    foreach f [frequencies $from $to $count log] {
        set k 0
        foreach value [states_at $table $f $analog] {
            lassign $value re im
            set magnitude [expr {hypot($re, $im)}]
            if {$magnitude > [lindex $peaks $k]} {
                lset peaks $k $magnitude
            }
            incr k
        }
    }
    return $peaks
}

# local minima of the gain between 4 and 20 kHz, refined by golden section
proc ladder::notches {table {analog 0}} {
    set grid [frequencies 4000.0 20000.0 321]
    set gains {}
    foreach f $grid {
        lappend gains [gain_db $table $f $analog]
    }
    set found {}
    for {set k 1} {$k < [llength $grid] - 1} {incr k} {
        set g [lindex $gains $k]
        if {$g < [lindex $gains $k-1] && $g <= [lindex $gains $k+1]} {
            set a [lindex $grid $k-1]
            set b [lindex $grid $k+1]
            set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
            for {set step 0} {$step < 40} {incr step} {
                set x1 [expr {$b - $ratio * ($b - $a)}]
                set x2 [expr {$a + $ratio * ($b - $a)}]
                if {[gain_db $table $x1 $analog] < [gain_db $table $x2 $analog]} {
                    set b $x2
                } else {
                    set a $x1
                }
            }
            lappend found [expr {($a + $b) / 2.0}]
        }
    }
    return $found
}

# figures of one response: ripple, gain at 2 kHz, attenuation at 5 kHz and from 4590 Hz below
# the passband peak
proc ladder::figures {table {analog 0} {points 240}} {
    variable fs
    set high -1e9
    set low 1e9
    foreach f [frequencies 100.0 3400.0 $points] {
        set g [gain_db $table $f $analog]
        if {$g > $high} {set high $g}
        if {$g < $low} {set low $g}
    }
    set worst -1e9
    foreach f [frequencies 4590.0 [expr {$fs / 2.0}] $points log] {
        set g [gain_db $table $f $analog]
        if {$g > $worst} {set worst $g}
    }
    return [dict create \
        ripple_db [expr {$high - $low}] \
        gain_2k_db [gain_db $table 2000.0 $analog] \
        atten_5k_db [expr {$high - [gain_db $table 5000.0 $analog]}] \
        atten_4590_db [expr {$high - $worst}] \
        peak_db $high]
}

proc ladder::to_units {table units_per_cu} {
    set units [dict create]
    dict for {name value} $table {
        dict set units $name [expr {round($value * $units_per_cu)}]
    }
    return $units
}

proc ladder::from_units {units units_per_cu} {
    set table [dict create]
    dict for {name value} $units {
        dict set table $name [expr {double($value) / $units_per_cu}]
    }
    return $table
}

# units of every capacitor, counted from the instances of a capacitor netlist
proc ladder::read_netlist {path} {
    variable branches
    variable couplings
    if {![file readable $path]} {
        error "netlist: cannot read $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set names {cint1 cint2 cint3 cint4 cint5}
    foreach {name into source sign value} $branches {
        lappend names $name
    }
    foreach {name into source} $couplings {
        lappend names $name
    }
    set units [dict create]
    foreach line [split $text \n] {
        if {![regexp {^x(\w+)_(\d+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s} $line -> name k]} continue
        if {$name ni $names} {
            error "netlist: unknown capacitor $name"
        }
        dict incr units $name
    }
    foreach name $names {
        if {![dict exists $units $name]} {
            error "netlist: capacitor $name is missing"
        }
    }
    return $units
}

package provide ladder 1.0
