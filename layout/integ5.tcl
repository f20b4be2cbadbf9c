drc off
snap internal
load integ5 -silent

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

# the vertical bank, one metal3 line for each net

set ports {i4 w3 out sum inn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb
    p1ev p1evb p2ev p2evb rst rstb pd ibias vdd vss}
set inner {right left_i4 left_v5 tail mirror first zero pdb}
set index 0
foreach net [concat $ports $inner] {
    set bank($net) [expr {1.0 + 1.1 * $index}]
    set reach($net) {1.2}
    incr index
}
set bank_right [expr {1.0 + 1.1 * ($index - 1) + 0.25}]

proc tap {net y} {
    global reach
    lappend reach($net) $y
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

set top_a [channel a 2.0 {ibias pd rst p1e p2ev p2 p1v p1 p2v}]
set row1 [expr {$top_a + 1.7}]
set top_b [channel b_low [expr {$row1 + 11 + 1.3}] {vss ibias tail out pdb inn right sum vcm i4 left_i4 left_v5}]
set top_b [channel b_high [expr {$top_b + $pitch}] {zero inn vcm vss}]
set row2 [expr {$top_b + 1.7}]
set top_c [channel c_low [expr {$row2 + 15 + 1.3}] {tail mirror first vss}]
set top_c [channel c_high [expr {$top_c + $pitch}] {mirror first pdb pd rstb vdd p1eb p2evb p2b p1vb p1b p2vb}]
set row3 [expr {$top_c + 1.7}]
set top_d [channel d [expr {$row3 + 20 + 1.3}] {vdd mirror first out pdb inn right sum vcm i4 left_i4 left_v5}]

# metal1 stubs from device terminals to their tracks

proc stub {x y part net} {
    global track extent
    set target $track($part,$net)
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $target
    via1 $x $target
    lappend extent($part,$net) $x
}

# A transistor has its gate contacts below the channel and its guard ring tied on the left.
# With topc 0 the generator moves the diffusion up by 0.155 um (n) or 0.18 um (p) inside a
# symmetric bounding box, and its gate contact bars lie 0.21 to 0.38 um below the diffusion.

proc mos {device w l nf x base gate even odd low high} {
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
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $odd : $even}]
        stub [expr {$centre_x + ($k - $nf / 2.0) * $step}] $middle $high $net
    }
    stub [expr {$centre_x - $half}] $middle $high $ring
    set first [expr {$centre_x + (0.5 - $nf / 2.0) * $step}]
    set last [expr {$centre_x + ($nf - 0.5 - $nf / 2.0) * $step}]
    rect metal1 [expr {$first - 0.115}] [expr {$base - 0.38}] [expr {$last + 0.115}] [expr {$base - 0.21}]
    stub $first [expr {$base - 0.3}] $low $gate
    set cursor [expr {$x + 2 * $half + 2.0}]
}

# row 1, n-channel devices and switch halves

set cursor [expr {$bank_right + 3.0}]
mos nfet_01v8 3 3 1 $cursor $row1 ibias vss ibias a b_low
mos nfet_01v8 9 3 2 $cursor $row1 ibias vss tail a b_low
mos nfet_01v8 11 3 6 $cursor $row1 ibias vss out a b_low
mos nfet_01v8 0.42 0.15 1 $cursor $row1 pd vss ibias a b_low
mos nfet_01v8 0.42 0.15 1 $cursor $row1 pd vss out a b_low
mos nfet_01v8 0.42 0.15 1 $cursor $row1 pd vss pdb a b_low
mos nfet_01v8_lvt 1.5 0.15 1 $cursor $row1 rst inn out a b_low
set switches {
    right sum p1e p1eb
    right vcm p2ev p2evb
    i4 left_i4 p2 p2b
    vcm left_i4 p1v p1vb
    out left_v5 p1 p1b
    vcm left_v5 p2v p2vb
}
foreach {a b c cb} $switches {
    mos nfet_01v8_lvt 1.5 0.15 1 $cursor $row1 $c $a $b a b_low
}

# row 2, input pair as ABBA between dummies, and the zero resistor

set cursor [expr {$bank_right + 3.0}]
foreach {gate drain} {vss vss inn mirror vcm first vcm first inn mirror vss vss} {
    set source [expr {$gate eq "vss" ? "vss" : "tail"}]
    mos nfet_01v8_lvt 15 2 2 $cursor $row2 $gate $source $drain b_high c_low
}
set centre_x [expr {$cursor + 0.74}]
set centre_y [expr {$row2 + 7.5}]
place sky130_fd_pr__res_high_po_0p35 $cursor [expr {$centre_y - 8.145}] w 0.35 l 11 viagl 100
stub $centre_x [expr {$centre_y + 6.5}] c_low first
stub $centre_x [expr {$centre_y - 6.5}] b_high zero
stub $cursor $centre_y c_low vss

# row 3, mirror load as ABBA between dummies, and the other p-channel devices

set cursor [expr {$bank_right + 3.0}]
foreach {gate drain} {vdd vdd mirror mirror mirror first mirror first mirror mirror vdd vdd} {
    mos pfet_01v8_lvt 11 3 2 $cursor $row3 $gate vdd $drain c_high d
}
mos pfet_01v8_lvt 20 1.5 8 $cursor $row3 first vdd out c_high d
mos pfet_01v8 0.42 0.15 1 $cursor $row3 pdb vdd first c_high d
mos pfet_01v8 0.42 0.15 1 $cursor $row3 pd vdd pdb c_high d
mos pfet_01v8_lvt 4 0.35 1 $cursor $row3 rstb inn out c_high d
foreach {a b c cb} $switches {
    mos pfet_01v8_lvt 4 0.35 1 $cursor $row3 $cb $a $b c_high d
}
set ota_right $cursor

# tracks out to the bank

foreach key [array names extent] {
    lassign [split $key ,] part net
    set y $track($key)
    set right [tcl::mathfunc::max {*}$extent($key)]
    rect metal2 [expr {$bank($net) - 0.25}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    via2 $bank($net) $y
    tap $net $y
}

# compensation capacitors beside the rows

set plate_bottom 22.0
set zero_y [expr {$plate_bottom + 35.4 + 1.3}]
set out_y [expr {$plate_bottom - 1.3}]
foreach name {c1 c2} {
    set x [expr {$ota_right + 3.0}]
    place sky130_fd_pr__cap_mim_m3_1 $x $plate_bottom w 30 l 35 lmax 35
    set centre_x [expr {$x + 15.93}]
    set centre_y [expr {$plate_bottom + 17.7}]
    rect metal4 [expr {$centre_x - 10}] [expr {$centre_y + 17.0}] [expr {$centre_x + 10}] [expr {$zero_y + 0.3}]
    rect metal4 [expr {$centre_x + 15.43}] [expr {$centre_y - 17.5}] [expr {$centre_x + 15.91}] [expr {$out_y - 0.3}]
    set ota_right [expr {$x + 33.0}]
}
foreach {net y} [list zero $zero_y out $out_y] {
    rect metal4 [expr {$bank($net) - 0.3}] [expr {$y - 0.3}] [expr {$ota_right - 1.0}] [expr {$y + 0.3}]
    via3 $bank($net) $y
    tap $net $y
}

# capacitor array of 11 by 13 units inside a ring of dummy units

set rows 13
set columns 15
set file [open netlist/capacitors.spice]
regexp {\.subckt integ5_caps .*?\.ends} [read $file] caps
close $file
set units {}
foreach {line name count} [regexp -all -inline -line {^\* (\w+) (\d+) units$} $caps] {
    lappend units $name $count
}
set units [lsort -stride 2 -index 1 -integer -decreasing $units]
set spare [expr {($rows - 2) * ($columns - 2) - [tcl::mathop::+ {*}[dict values $units]]}]
if {$spare < 0} {
    error "integ5_caps has [expr {-$spare}] units more than the array holds"
}
if {$spare > 0} {
    lappend units dummy $spare
}
set plates {cint5 {sum out} k5_w3 {sum w3} b5_i4 {right left_i4} b5_v5 {right left_v5} dummy {{} vss}}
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
    error "integ5_caps has [llength $odd] odd groups, the array centres at most three"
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
        error "group $name has $tally($name) units of $count and moment $moment($name)"
    }
}

set array_x [expr {$bank_right + 7.5}]
set array_y [expr {$top_d + 6.0}]
set pitch_x 11.6
set pitch_y 11.0
set line_offset {out -3.0 w3 -1.5 left_i4 0.0 left_v5 1.5 vss 3.0}

# each plate line runs from the bank to the last unit that needs it
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$array_x + $c * $pitch_x + 4.3}]
        lassign [dict get $plates $group($r,$c)] top bottom
        set last(bottom,$r,$bottom) $x
        if {$top eq "sum"} {
            set last(top,$r,sum) $x
        } elseif {$top eq "right"} {
            set last(top,[expr {$r - 1}],right) $x
        }
    }
}
foreach key [array names last] {
    lassign [split $key ,] side r net
    set y [expr {$array_y + $r * $pitch_y}]
    if {$side eq "bottom"} {
        set line_y [expr {$y + [dict get $line_offset $net]}]
        rect metal2 [expr {$bank($net) - 0.25}] [expr {$line_y - 0.25}] $last($key) [expr {$line_y + 0.25}]
        via2 $bank($net) $line_y
    } else {
        set line_y [expr {$y + ($net eq "sum" ? 4.95 : 6.05)}]
        rect metal4 [expr {$bank($net) - 0.3}] [expr {$line_y - 0.2}] $last($key) [expr {$line_y + 0.2}]
        via3 $bank($net) $line_y
    }
    tap $net $line_y
}

# units and their top plate stubs
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$array_y + $r * $pitch_y}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$array_x + $c * $pitch_x}]
        place sky130_fd_pr__cap_mim_m3_1 [expr {$x - 5.18}] [expr {$y - 4.45}] w 8.5 l 8.5
        lassign [dict get $plates $group($r,$c)] top bottom
        via2 [expr {$x + 3.84}] [expr {$y + [dict get $line_offset $bottom]}]
        switch $top {
            sum { rect metal4 [expr {$x - 3.0}] [expr {$y + 3.9}] [expr {$x + 1.0}] [expr {$y + 5.15}] }
            right { rect metal4 [expr {$x - 3.0}] [expr {$y - 3.9}] [expr {$x + 1.0}] [expr {$y - 5.15}] }
            default { rect metal4 [expr {$x + 3.2}] [expr {$y - 1.0}] [expr {$x + 4.8}] [expr {$y + 1.0}] }
        }
    }
}

# bank lines from the ports at the bottom edge up to their last tap

foreach net [concat $ports $inner] {
    set x $bank($net)
    set low [expr {[lsearch $ports $net] >= 0 ? 0.0 : [tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    rect metal3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
    box [um [expr {$x - 0.25}]] [um $low] [um [expr {$x + 0.25}]] [um [expr {$low + 0.5}]]
    label $net c metal3
    if {[lsearch $ports $net] >= 0} {
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

select top cell
file mkdir build/layout
gds write build/layout/integ5.gds
quit -noprompt
