drc off
snap internal

# grid and paint helpers, in um

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square via2 $x $y 0.36
}

proc via3 {x y} {
    square via3 $x $y 0.32
}

# The generator puts the lower left corner of the device's bounding box at the box.
set placed 0
proc place {generator x y args} {
    global placed
    incr placed
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$generator device$placed {*}$args
}

proc start {cell} {
    global bank reach track extent
    foreach name {bank reach track extent} {
        array unset $name
    }
    load $cell -silent
}

proc instance {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# the vertical bank, one metal3 line for each net

# The lines of the top plate nets sum and right come first, each between two quiet lines, since
# a bank line runs beside its neighbours over the whole height of the array and its coupling to
# a bottom plate net would add to that group alone.
proc bank {nets} {
    global bank reach
    set quiet [lmap net {vdd sum vss right vcm} {expr {$net in $nets ? $net : [continue]}}]
    set x 1.0
    foreach net [concat $quiet [lmap net $nets {expr {$net in $quiet ? [continue] : $net}}]] {
        set bank($net) $x
        set reach($net) {}
        set x [expr {$x + 1.1}]
    }
    return [expr {$x - 1.1 + 0.25}]
}

proc tap {net y} {
    global reach
    lappend reach($net) $y
}

# Ports run down to the bottom edge and carry their label there, also where nothing in the
# cell uses them. Other lines span their taps.
proc bank_lines {{ports {}}} {
    global bank reach
    foreach net [array names bank] {
        set x $bank($net)
        set port [lsearch $ports $net]
        if {$port >= 0} {
            lappend reach($net) 1.2
        } elseif {$reach($net) eq {}} {
            continue
        }
        set low [expr {$port >= 0 ? 0.0 : [tcl::mathfunc::min {*}$reach($net)] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
        rect metal3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
        if {$port >= 0} {
            box [um [expr {$x - 0.25}]] [um $low] [um [expr {$x + 0.25}]] [um [expr {$low + 0.5}]]
            label $net c metal3
            port make [expr {$port + 1}]
        }
    }
}

# metal2 from a bank line to a point on the right, at one height
proc spur {net y right} {
    global bank
    rect metal2 [expr {$bank($net) - 0.25}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    via2 $bank($net) $y
    tap $net $y
}

# channel tracks on metal2, in the order of rising y

set pitch 0.8
proc channel {part base nets} {
    global track pitch
    set y $base
    foreach net $nets {
        set track($part,$net) $y
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch}]
}

# metal1 stubs from device terminals to their tracks

proc stub {x y part net} {
    global track extent
    set target $track($part,$net)
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $target
    via1 $x $target
    lappend extent($part,$net) $x
}

proc tracks {} {
    global track extent
    foreach key [array names extent] {
        lassign [split $key ,] part net
        spur $net $track($key) [expr {[tcl::mathfunc::max {*}$extent($key)] + 0.2}]
    }
}

# A transistor has its gate contacts below the channel and its guard ring tied on the left.
# With topc 0 the generator moves the diffusion up by 0.155 um (n) or 0.18 um (p) inside a
# symmetric bounding box, and its gate contact bars lie 0.21 to 0.38 um below the diffusion.
# The result lists each terminal as net, x, y and the side of the row that it leaves by.

proc mos {device w l nf x base gate even odd} {
    global cursor
    if {[string match n* $device]} {
        set shift 0.155
        set height [expr {$w / 2.0 + 0.63}]
        set ring vss
    } else {
        set shift 0.18
        set height [expr {$w / 2.0 + 0.655}]
        set ring vdd
    }
    set step [expr {$l + 0.29}]
    set half [expr {$nf * $step / 2.0 + 0.57}]
    set centre_x [expr {$x + $half}]
    set centre_y [expr {$base + $w / 2.0 - $shift}]
    place sky130_fd_pr__$device $x [expr {$centre_y - $height}] \
        w $w l $l nf $nf topc 0 botc 1 viagl 100
    set middle [expr {$base + $w / 2.0}]
    set ends {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $odd : $even}]
        lappend ends [list $net [expr {$centre_x + ($k - $nf / 2.0) * $step}] $middle high]
    }
    lappend ends [list $ring [expr {$centre_x - $half}] $middle high]
    set first [expr {$centre_x + (0.5 - $nf / 2.0) * $step}]
    set last [expr {$centre_x + ($nf - 0.5 - $nf / 2.0) * $step}]
    rect metal1 [expr {$first - 0.115}] [expr {$base - 0.38}] [expr {$last + 0.115}] [expr {$base - 0.21}]
    lappend ends [list $gate $first [expr {$base - 0.3}] low]
    set cursor [expr {$x + 2 * $half + 2.0}]
    return $ends
}

# stubs from terminals to the channels below and above a row
proc connect {ends low high {dx 0} {dy 0} {nets {}}} {
    foreach end $ends {
        lassign $end net x y side
        if {[dict exists $nets $net]} {
            set net [dict get $nets $net]
        }
        stub [expr {$x + $dx}] [expr {$y + $dy}] [set $side] $net
    }
}
