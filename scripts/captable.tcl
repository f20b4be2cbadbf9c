# usage: tclsh scripts/captable.tcl ?prototype?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ladder.tcl]
package require math::optimize

set units_per_cu 8
set unit_width 8.5
set unit_fF 150

# ideal targets of the rounded table, corrected LDI
set target_ripple 0.08
set target_4590 34.0
set target_5k 36.0
set target_2k 0.05

proc cost {table} {
    global target_ripple target_4590 target_5k target_2k
    set f [ladder::figures $table 0 120]
    set penalty 0.0
    set penalty [expr {$penalty + 1.0 * max(0.0, $target_4590 + 0.5 - [dict get $f atten_4590_db])}]
    set penalty [expr {$penalty + 1.0 * max(0.0, $target_5k + 0.5 - [dict get $f atten_5k_db])}]
    set penalty [expr {$penalty + 2.0 * max(0.0, abs([dict get $f gain_2k_db]) - 0.6 * $target_2k)}]
    return [expr {[dict get $f ripple_db] + $penalty}]
}

# on the rounded grid every state must also keep its peak gain near 1, where it peaks near the
# passband edge
proc scaled_cost {table} {
    set penalty 0.0
    foreach peak [ladder::state_peaks $table 0 1000.0 6000.0 50] {
        set penalty [expr {$penalty + 1.0 * max(0.0, $peak - 1.02)}]
    }
    return [expr {[cost $table] + $penalty}]
}

proc report {label table {analog 0}} {
    set f [ladder::figures $table $analog 1000]
    set notches [ladder::notches $table $analog]
    puts [format "%-34s %8.3f %10.3f %10.2f %12.2f   %s" $label \
        [dict get $f ripple_db] [dict get $f gain_2k_db] [dict get $f atten_5k_db] \
        [dict get $f atten_4590_db] [join [lmap n $notches {format %.0f $n}] " "]]
    return $f
}

proc prototype_cost {prototype names args} {
    foreach name $names value $args {
        dict set prototype $name [expr {exp($value)}]
    }
    return [cost [ladder::table_from_prototype $prototype 1]]
}

# the prototype against the corrected LDI response, in logarithms
proc rederive {prototype} {
    set names {C1 L2 C2 C3 L4 C4 C5}
    set start [lmap name $names {expr {log([dict get $prototype $name])}}]
    set result [math::optimize::nelderMead [list prototype_cost $prototype $names] $start \
        -scale [lrepeat [llength $names] 0.01] -ftol 1e-12 -maxiter 3000]
    foreach name $names value [dict get $result x] {
        dict set prototype $name [expr {exp($value)}]
    }
    return $prototype
}

# caps into one summing node share a level, which leaves the response unchanged
proc level_table {table levels} {
    set leveled $table
    foreach integrator $ladder::integrators {
        set m [lindex $levels [expr {$integrator - 1}]]
        dict set leveled cint$integrator [expr {[dict get $table cint$integrator] * $m}]
    }
    foreach {name into source sign value} $ladder::branches {
        dict set leveled $name [expr {[dict get $table $name] * [lindex $levels [expr {$into - 1}]]}]
    }
    foreach {name into source} $ladder::couplings {
        dict set leveled $name [expr {[dict get $table $name] * [lindex $levels [expr {$into - 1}]]}]
    }
    return $leveled
}

# smallest switched branch of each integrator at least one Cu
proc levels_for {table} {
    set levels {}
    foreach integrator $ladder::integrators {
        set smallest 1e9
        foreach {name into source sign value} $ladder::branches {
            if {$into == $integrator} {
                set smallest [expr {min($smallest, [dict get $table $name])}]
            }
        }
        lappend levels [expr {max(1.0, 1.0 / $smallest)}]
    }
    return $levels
}

# the correction is half of the damping branch of the same integrator
# random search of scales and levels on the rounded grid, with a fixed seed
proc grid_search {table count} {
    global units_per_cu
    expr {srand(7)}
    set best [ladder::to_units $table $units_per_cu]
    set best_cost [scaled_cost [ladder::from_units $best $units_per_cu]]
    for {set k 0} {$k < $count} {incr k} {
        set scales [lmap s {1 1 1 1} {expr {0.94 + 0.12 * rand()}}]
        lappend scales 1.0
        set levels [lmap s {1 1 1 1 1} {expr {1.0 + 0.12 * rand()}}]
        set units [ladder::to_units [level_table [ladder::scale_table $table $scales] $levels] $units_per_cu]
        set c [scaled_cost [ladder::from_units $units $units_per_cu]]
        if {$c < $best_cost} {
            set best $units
            set best_cost $c
        }
    }
    return $best
}

# greedy moves of one or two capacitors by a unit, the damping branches held as the reference
# of their nodes' levels
proc unit_search {units} {
    global units_per_cu
    set names [lsearch -all -inline -not -regexp [dict keys $units] {^b[15]_v[15]$}]
    set moves {}
    foreach name $names {
        lappend moves [list $name 1] [list $name -1]
    }
    foreach first $names {
        foreach second [lrange $names [expr {[lsearch $names $first] + 1}] end] {
            foreach a {1 -1} {
                foreach b {1 -1} {
                    lappend moves [list $first $a $second $b]
                }
            }
        }
    }
    set best $units
    set best_cost [scaled_cost [ladder::from_units $best $units_per_cu]]
    for {set sweep 0} {$sweep < 40} {incr sweep} {
        set chosen {}
        foreach move $moves {
            set trial $best
            foreach {name delta} $move {
                dict incr trial $name $delta
            }
            set c [scaled_cost [ladder::from_units $trial $units_per_cu]]
            if {$c < $best_cost - 1e-6} {
                set chosen $trial
                set best_cost $c
            }
        }
        if {$chosen eq {}} break
        set best $chosen
    }
    return $best
}

# the same table with the damped integrators given back half of their damping branch
proc uncorrected {table} {
    dict set table cint1 [expr {[dict get $table cint1] + [dict get $table b1_v1] / 2.0}]
    dict set table cint5 [expr {[dict get $table cint5] + [dict get $table b5_v5] / 2.0}]
    return $table
}

# capacitor netlists, one subcircuit an integrator, each capacitor repeated unit by unit
proc write_netlists {path units} {
    global unit_width
    set ports {
        1 {out sum right left_in left_v1 left_i2 w3}
        2 {out sum right left_v1 left_w3}
        3 {out sum right left_i2 left_i4 v1 v5}
        4 {out sum right left_w3 left_v5}
        5 {out sum right left_i4 left_v5 w3}
    }
    set fd [open $path w]
    puts $fd "* generated by scripts/captable.tcl from design/prototype.txt, do not edit"
    puts $fd "* unit capacitor: sky130_fd_pr__cap_mim_m3_1 W=$unit_width L=$unit_width, top plate (c0) on the summing side"
    foreach integrator $ladder::integrators {
        puts $fd ""
        puts $fd ".subckt integ${integrator}_caps [dict get $ports $integrator]"
        set caps [list cint$integrator sum out]
        foreach {name into source sign value} $ladder::branches {
            if {$into == $integrator} {
                lappend caps $name right left_[expr {$source eq "in" ? "in" : $source}]
            }
        }
        foreach {name into source} $ladder::couplings {
            if {$into == $integrator} {
                lappend caps $name sum $source
            }
        }
        foreach {name top bottom} $caps {
            puts $fd "* $name [dict get $units $name] units"
            for {set k 1} {$k <= [dict get $units $name]} {incr k} {
                puts $fd "x${name}_$k $top $bottom sky130_fd_pr__cap_mim_m3_1 W=$unit_width L=$unit_width"
            }
        }
        puts $fd ".ends integ${integrator}_caps"
    }
    close $fd
}

# output loads of each integrator in each phase, for the loop-gain bench
proc write_loads {path units} {
    global unit_width
    set fd [open $path w]
    puts $fd "* generated by scripts/captable.tcl from design/prototype.txt, do not edit"
    puts $fd "* capacitors that each integrator output drives outside its own integrator, to AC ground"
    foreach state $ladder::states {
        set own [ladder::source_integrator $state]
        set own_phase [dict get $ladder::phase $own]
        foreach phase {p1 p2} {
            set list {}
            foreach {name into source sign value} $ladder::branches {
                if {$source ne $state || $into == $own} continue
                # a positive branch samples in its source's transfer phase, a negative one in the other
                if {($sign eq "+") == ($phase eq $own_phase)} {
                    lappend list $name
                }
            }
            foreach {name into source} $ladder::couplings {
                if {$source eq $state} {
                    lappend list $name
                }
            }
            puts $fd ""
            puts $fd ".subckt load_${state}_$phase out ground"
            foreach name $list {
                puts $fd "* $name [dict get $units $name] units"
                for {set k 1} {$k <= [dict get $units $name]} {incr k} {
                    puts $fd "x${name}_$k ground out sky130_fd_pr__cap_mim_m3_1 W=$unit_width L=$unit_width"
                }
            }
            puts $fd ".ends load_${state}_$phase"
        }
    }
    close $fd
}

proc write_table {path units scales} {
    global units_per_cu unit_fF
    set fd [open $path w]
    puts $fd ".. generated by scripts/captable.tcl from design/prototype.txt, do not edit"
    puts $fd ""
    puts $fd "Capacitor table"
    puts $fd "==============="
    puts $fd ""
    puts $fd "Every capacitor is a whole number of units of Cu/$units_per_cu ($unit_fF fF). The states are V1, I2, W3 = -V3, I4 and V5."
    puts $fd "A positive branch samples its source in the other phase and dumps it in the transfer phase."
    puts $fd "A negative branch connects its source in the transfer phase. Couplings are unswitched and subtract."
    puts $fd "Integrators 1, 3 and 5 transfer on p1, integrators 2 and 4 on p2."
    puts $fd ""
    puts $fd [format "Scale factors of V1, I2, W3, I4 and V5: %s" [join [lmap s $scales {format %.4f $s}] ", "]]
    puts $fd ""
    puts $fd ".. list-table::"
    puts $fd "   :header-rows: 1"
    puts $fd ""
    puts $fd "   * - capacitor"
    puts $fd "     - integrator"
    puts $fd "     - source"
    puts $fd "     - polarity"
    puts $fd "     - units"
    puts $fd "     - pF"
    set rows {}
    foreach integrator $ladder::integrators {
        lappend rows cint$integrator $integrator out integrating
    }
    foreach {name into source sign value} $ladder::branches {
        lappend rows $name $into $source [expr {$sign eq "+" ? "positive" : "negative"}]
    }
    foreach {name into source} $ladder::couplings {
        lappend rows $name $into $source "coupling"
    }
    set total 0
    foreach {name into source polarity} $rows {
        set n [dict get $units $name]
        incr total $n
        puts $fd "   * - $name"
        puts $fd "     - $into"
        puts $fd "     - $source"
        puts $fd "     - $polarity"
        puts $fd "     - $n"
        puts $fd "     - [format %.3f [expr {$n * $unit_fF / 1000.0}]]"
    }
    puts $fd ""
    puts $fd "In all $total units, [format %.1f [expr {$total * $unit_fF / 1000.0}]] pF."
    close $fd
}

set prototype_path [expr {[llength $argv] ? [lindex $argv 0] : [file join $root design prototype.txt]}]
if {[catch {ladder::read_prototype $prototype_path} listed]} {
    puts stderr $listed
    exit 1
}

puts [format "%-34s %8s %10s %10s %12s   %s" step ripple_dB gain_2k_dB atten_5k atten_4590 notches_Hz]
report "listed prototype" [ladder::table_from_prototype $listed 0] 1

set fixed $listed
dict set fixed L4 0.7974
report "L4 = 0.7974" [ladder::table_from_prototype $fixed 0] 1
report "L4 = 0.7974, LDI uncorrected" [ladder::table_from_prototype $fixed 0]
report "L4 = 0.7974, LDI corrected" [ladder::table_from_prototype $fixed 1]

set derived [rederive $fixed]
set exact [ladder::table_from_prototype $derived 1]
report "re-derived, LDI corrected" $exact

# scale V1 to I4 for a peak gain of 1, V5 stays the output, and raise each summing node's
# level until its smallest branch is one Cu
set peaks [ladder::state_peaks $exact]
set scales [lreplace [lmap p $peaks {expr {1.0 / $p}}] end end 1.0]
set scaled [ladder::scale_table $exact $scales]
set levels [levels_for $scaled]
set units [unit_search [grid_search [level_table $scaled $levels] 1500]]
set rounded [ladder::from_units $units $units_per_cu]
set final [report "rounded to Cu/$units_per_cu, corrected" $rounded]
report "rounded to Cu/$units_per_cu, uncorrected" [uncorrected $rounded]

puts ""
puts "re-derived prototype: [join [lmap {n v} $derived {format "%s %.4f" $n $v}] ", "]"
puts "state peaks of the rounded table: [join [lmap p [ladder::state_peaks $rounded] {format %.3f $p}] " "]"

set failures {}
if {[dict get $final ripple_db] > $target_ripple} {lappend failures "ripple above $target_ripple dB"}
if {[dict get $final atten_4590_db] < $target_4590} {lappend failures "attenuation from 4590 Hz below $target_4590 dB"}
if {[dict get $final atten_5k_db] < $target_5k} {lappend failures "attenuation at 5 kHz below $target_5k dB"}
if {abs([dict get $final gain_2k_db]) > $target_2k} {lappend failures "gain at 2 kHz outside $target_2k dB"}

write_netlists [file join $root netlist capacitors.spice] $units
write_loads [file join $root netlist loads.spice] $units
write_table [file join $root doc capacitor_table.rst] $units $scales
puts "wrote netlist/capacitors.spice, netlist/loads.spice and doc/capacitor_table.rst"

# the table is written even when it misses a target, and the miss is printed
foreach failure $failures {
    puts "MISS: the rounded table has $failure"
}
