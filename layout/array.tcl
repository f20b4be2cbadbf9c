# The groups of a subcircuit of the capacitor netlist in an array of rows by columns, as a dict
# from row,column to group, with a ring of dummy units and spare inner units as dummies.
proc centroid {subckt rows columns {path netlist/capacitors.spice}} {
    if {$rows % 2 == 0 || $columns % 2 == 0} {
        error "$subckt: the array is $rows by $columns, and point symmetry needs odd sides"
    }

    # group counts
    set file [open $path]
    if {![regexp "\\.subckt $subckt .*?\\.ends $subckt" [read $file] caps]} {
        close $file
        error "$subckt is not in $path"
    }
    close $file
    set units {}
    foreach {line name count} [regexp -all -inline -line {^\* (\w+) (\d+) units$} $caps] {
        lappend units $name $count
    }
    set units [lsort -stride 2 -index 1 -integer -decreasing $units]
    set spare [expr {($rows - 2) * ($columns - 2) - [tcl::mathop::+ {*}[dict values $units]]}]
    if {$spare < 0} {
        error "$subckt has [expr {-$spare}] units more than the array holds"
    }
    if {$spare > 0} {
        lappend units dummy $spare
    }
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set group($r,$c) dummy
        }
    }

    # common centroid by point symmetry about the centre unit, each half filled by largest deficit
    # The first odd group takes the centre unit. The next two odd groups each take a triangle of
    # three neighbours whose offsets sum to zero, one triangle the mirror of the other, and are
    # symmetric in pairs elsewhere.
    set centre_r [expr {$rows / 2}]
    set centre_c [expr {$columns / 2}]
    set odd {}
    foreach {name count} $units {
        if {$count % 2} {
            lappend odd $name
        }
    }
    if {[llength $odd] > 3} {
        error "$subckt has [llength $odd] odd groups, the array centres at most three"
    }
    set special [dict create {0 0} [lindex $odd 0]]
    set sign 1
    foreach name [lrange $odd 1 end] {
        foreach {dr dc} {0 1 1 -1 -1 0} {
            dict set special [list [expr {$sign * $dr}] [expr {$sign * $dc}]] $name
        }
        set sign -1
    }
    dict for {offset name} $special {
        lassign $offset dr dc
        set group([expr {$centre_r + $dr}],[expr {$centre_c + $dc}]) $name
    }
    set half {}
    for {set r 1} {$r <= $centre_r} {incr r} {
        for {set c 1} {$c < $columns - 1} {incr c} {
            if {$r == $centre_r && $c >= $centre_c} break
            if {![dict exists $special [list [expr {$r - $centre_r}] [expr {$c - $centre_c}]]]} {
                lappend half $r,$c
            }
        }
    }
    foreach {name count} $units {
        set want($name) [expr {($count - [llength [lsearch -all -exact [dict values $special] $name]]) / 2}]
        set given($name) 0
    }
    set k 0
    foreach cell $half {
        incr k
        set best {}
        foreach {name count} $units {
            set deficit [expr {$want($name) * $k / double([llength $half]) - $given($name)}]
            if {$best eq {} || $deficit > $most} {
                set best $name
                set most $deficit
            }
        }
        incr given($best)
        lassign [split $cell ,] r c
        set group($r,$c) $best
        set group([expr {$rows - 1 - $r}],[expr {$columns - 1 - $c}]) $best
    }

    # every group at its count and centred
    foreach {name count} $units {
        set tally($name) 0
        set moment($name) {0 0}
    }
    for {set r 1} {$r < $rows - 1} {incr r} {
        for {set c 1} {$c < $columns - 1} {incr c} {
            set name $group($r,$c)
            incr tally($name)
            lassign $moment($name) sum_r sum_c
            set moment($name) [list [expr {$sum_r + $r - $centre_r}] [expr {$sum_c + $c - $centre_c}]]
        }
    }
    foreach {name count} $units {
        if {$tally($name) != $count || $moment($name) ne {0 0}} {
            error "$subckt: group $name has $tally($name) units of $count and moment $moment($name)"
        }
    }
    return [array get group]
}

# plates names the top and bottom plate nets of each group, and x y is the centre of the lower
# left unit of the ring.
proc common_centroid {subckt rows columns plates x y} {
    global bank
    set groups [centroid $subckt $rows $columns]
    dict set plates dummy {{} vss}
    foreach name [lsort -unique [dict values $groups]] {
        if {![dict exists $plates $name]} {
            error "$subckt: group $name has no plates"
        }
    }

    # bottom plate lines spread evenly under each row
    # The gap between rows holds the comb of each row, the sum and right lines between them,
    # and a metal3 shield under the lines that the kit keeps 1.34 um from the MIM top plates.
    set pitch_x 11.6
    set pitch_y 12.6
    set rise [expr {$pitch_y / 2.0 - 0.35}]
    set bottoms {}
    dict for {name nets} $plates {
        if {[lsearch $bottoms [lindex $nets 1]] < 0} {
            lappend bottoms [lindex $nets 1]
        }
    }
    set spacing [expr {3.0 / ([llength $bottoms] - 1)}]
    foreach net $bottoms {
        dict set line_offset $net [expr {-1.5 + [lsearch $bottoms $net] * $spacing}]
    }

    # each plate line runs from the bank to the last unit that needs it
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set unit_x [expr {$x + $c * $pitch_x + 4.3}]
            lassign [dict get $plates [dict get $groups $r,$c]] top bottom
            set last(bottom,$r,$bottom) $unit_x
            if {$top eq "sum"} {
                set last(top,$r,sum) $unit_x
            } elseif {$top eq "right"} {
                set last(top,[expr {$r - 1}],right) $unit_x
            }
        }
    }
    foreach key [array names last] {
        lassign [split $key ,] side r net
        set row_y [expr {$y + $r * $pitch_y}]
        if {$side eq "bottom"} {
            spur $net [expr {$row_y + [dict get $line_offset $net]}] $last($key)
        } else {
            set line_y [expr {$row_y + ($net eq "sum" ? $rise : $pitch_y - $rise)}]
            rect metal4 [expr {$bank($net) - 0.3}] [expr {$line_y - 0.15}] $last($key) [expr {$line_y + 0.15}]
            square metal4 $bank($net) $line_y 0.34
            via3 $bank($net) $line_y
            tap $net $line_y
        }
    }

    # grounded comb and shield around every unit
    # Metal4 fringe reaches 8 um in Magic's extraction, and the generator's bottom plate contact
    # is a metal4 strip beside the top plate, so without the comb a plate line or a neighbour's
    # top plate couples to the bottom plates of other groups. The comb is broken only where a
    # unit's own stub crosses and reaches vss through the bottom plate strip of every dummy.
    # No metal3 fits between columns, as it must keep 1.34 um from the MIM top plates.
    set low [expr {$x - 5.18}]
    set high [expr {$x + ($columns - 1) * $pitch_x + 5.18}]
    for {set r 0} {$r < $rows} {incr r} {
        set row_y [expr {$y + $r * $pitch_y}]
        if {$r < $rows - 1} {
            rect metal3 $low [expr {$row_y + 5.59}] $high [expr {$row_y + $pitch_y - 5.59}]
            foreach edge [list $low [expr {$high - 10.36}]] {
                rect metal3 $edge [expr {$row_y + 4.45}] [expr {$edge + 10.36}] [expr {$row_y + $pitch_y - 4.45}]
            }
        }
        for {set c 0} {$c < $columns} {incr c} {
            set unit_x [expr {$x + $c * $pitch_x}]
            if {$c < $columns - 1} {
                rect metal4 [expr {$unit_x + 5.46}] [expr {$row_y - 4.99}] [expr {$unit_x + $pitch_x - 5.19}] [expr {$row_y + 4.99}]
            }
            set top [lindex [dict get $plates [dict get $groups $r,$c]] 0]
            set west [expr {max($low, $unit_x - $pitch_x / 2.0)}]
            set east [expr {min($high, $unit_x + $pitch_x / 2.0)}]
            foreach side {1 -1} stub {sum right} {
                set inner [expr {$row_y + $side * 4.69}]
                set outer [expr {$row_y + $side * 4.99}]
                if {$top eq $stub} {
                    rect metal4 $west $inner [expr {$unit_x - 3.4}] $outer
                    rect metal4 [expr {$unit_x + 1.4}] $inner $east $outer
                } else {
                    rect metal4 $west $inner $east $outer
                }
                if {$top eq {}} {
                    rect metal4 [expr {$unit_x + 4.68}] [expr {$row_y + $side * 4.39}] [expr {$unit_x + 5.16}] $inner
                }
            }
        }
    }

    # units and their top plate stubs
    for {set r 0} {$r < $rows} {incr r} {
        set unit_y [expr {$y + $r * $pitch_y}]
        for {set c 0} {$c < $columns} {incr c} {
            set unit_x [expr {$x + $c * $pitch_x}]
            place sky130_fd_pr__cap_mim_m3_1 [expr {$unit_x - 5.18}] [expr {$unit_y - 4.45}] w 8.5 l 8.5
            lassign [dict get $plates [dict get $groups $r,$c]] top bottom
            via2 [expr {$unit_x + 3.84}] [expr {$unit_y + [dict get $line_offset $bottom]}]
            switch $top {
                sum { rect metal4 [expr {$unit_x - 3.0}] [expr {$unit_y + 3.9}] [expr {$unit_x + 1.0}] [expr {$unit_y + $rise + 0.15}] }
                right { rect metal4 [expr {$unit_x - 3.0}] [expr {$unit_y - 3.9}] [expr {$unit_x + 1.0}] [expr {$unit_y - $rise - 0.15}] }
                default { rect metal4 [expr {$unit_x + 3.2}] [expr {$unit_y - 1.0}] [expr {$unit_x + 4.8}] [expr {$unit_y + 1.0}] }
            }
        }
    }
}
