start ota

set ota_ports {inp inn out rst rstb pd ibias vdd vss}
set bank_right [bank [concat $ota_ports {tail mirror first zero pdb}]]

# pins on metal2 at the left edge, one for each port

set ota_pins {}
set y 1.0
foreach net $ota_ports {
    rect metal2 0 [expr {$y - 0.2}] [expr {$bank($net) + 0.25}] [expr {$y + 0.2}]
    via2 $bank($net) $y
    tap $net $y
    lappend ota_pins $net $y
    set y [expr {$y + $pitch}]
}

set top_a [channel a [expr {$y + 0.4}] {ibias pd rst}]
set row1 [expr {$top_a + 1.7}]
set top_b [channel b_low [expr {$row1 + 11 + 1.3}] {vss ibias tail out pdb inn}]
set top_b [channel b_high [expr {$top_b + $pitch}] {zero inn inp vss}]
set row2 [expr {$top_b + 1.7}]
set top_c [channel c_low [expr {$row2 + 15 + 1.3}] {tail mirror first vss}]
set top_c [channel c_high [expr {$top_c + $pitch}] {mirror first pdb pd rstb vdd}]
set row3 [expr {$top_c + 1.7}]
set top_d [channel d [expr {$row3 + 20 + 1.3}] {vdd mirror first out pdb inn}]

# row 1, bias mirror, output sink, power-down and reset devices

set cursor [expr {$bank_right + 3.0}]
foreach {device w l nf gate even odd} {
    nfet_01v8 3 3 1 ibias vss ibias
    nfet_01v8 9 3 2 ibias vss tail
    nfet_01v8 11 3 6 ibias vss out
    nfet_01v8 0.42 0.15 1 pd vss ibias
    nfet_01v8 0.42 0.15 1 pd vss out
    nfet_01v8 0.42 0.15 1 pd vss pdb
    nfet_01v8_lvt 1.5 0.15 1 rst inn out
} {
    connect [mos $device $w $l $nf $cursor $row1 $gate $even $odd] a b_low
}
set ota_right $cursor

# row 2, input pair as ABBA between dummies, and the zero resistor

set cursor [expr {$bank_right + 3.0}]
foreach {gate drain} {vss vss inn mirror inp first inp first inn mirror vss vss} {
    set source [expr {$gate eq "vss" ? "vss" : "tail"}]
    connect [mos nfet_01v8_lvt 15 2 4 $cursor $row2 $gate $source $drain] b_high c_low
}
set centre_x [expr {$cursor + 0.74}]
set centre_y [expr {$row2 + 7.5}]
place sky130_fd_pr__res_high_po_0p35 $cursor [expr {$centre_y - 8.145}] w 0.35 l 11 viagl 100
stub $centre_x [expr {$centre_y + 6.5}] c_low first
stub $centre_x [expr {$centre_y - 6.5}] b_high zero
stub $cursor $centre_y c_low vss
set ota_right [expr {max($ota_right, $cursor + 3.5)}]

# row 3, mirror load as ABBA between dummies, and the other p-channel devices

set cursor [expr {$bank_right + 3.0}]
foreach {gate drain} {vdd vdd mirror mirror mirror first mirror first mirror mirror vdd vdd} {
    connect [mos pfet_01v8_lvt 12.75 3.5 2 $cursor $row3 $gate vdd $drain] c_high d
}
foreach {device w l nf gate even odd} {
    pfet_01v8_lvt 20 1.5 8 first vdd out
    pfet_01v8 0.42 0.15 1 pdb vdd first
    pfet_01v8 0.42 0.15 1 pd vdd pdb
    pfet_01v8_lvt 4 0.35 1 rstb inn out
} {
    connect [mos $device $w $l $nf $cursor $row3 $gate $even $odd] c_high d
}
set ota_right [expr {max($ota_right, $cursor)}]

tracks

# compensation capacitors beside the rows

set plate_bottom [expr {$row1 + 12.0}]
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

bank_lines
set ota_width $ota_right
set ota_height [expr {max($top_d, $zero_y + 0.3)}]

# The OTA's origin goes at x y, and each pin runs on metal2 from the integrator's bank line of
# the net that it joins. Ports that are not named in nets join the net of the same name.
proc ota_at {x y {nets {}}} {
    global ota_pins
    instance ota $x $y
    foreach {port pin} $ota_pins {
        set net [expr {[dict exists $nets $port] ? [dict get $nets $port] : $port}]
        spur $net [expr {$y + $pin}] [expr {$x + 0.5}]
    }
}
