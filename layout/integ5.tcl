source layout/paint.tcl
source layout/ota.tcl
source layout/tgate.tcl
source layout/array.tcl

start integ5

set ports {i4 w3 out sum inn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb
    p1ev p1evb p2ev p2evb rst rstb pd ibias vdd vss}
set bank_right [bank [concat $ports {right left_i4 left_v5}]]

# switches in one row, the phases below and the plates above

set top [channel clock 2.0 {p2evb p2ev p1eb p1e p1vb p1v p2b p2 p1b p1 p2vb p2v}]
set row [expr {$top + 1.7}]
set top [channel signal [expr {$row + 4 + 1.3}] {vss vdd left_v5 out left_i4 i4 vcm right sum}]
set x [expr {$bank_right + 3.0}]
foreach {a b c cb} {
    right sum p1e p1eb
    right vcm p2ev p2evb
    i4 left_i4 p2 p2b
    vcm left_i4 p1v p1vb
    out left_v5 p1 p1b
    vcm left_v5 p2v p2vb
} {
    tgate_at $x $row $a $b $c $cb clock signal
    set x [expr {$x + $tgate_width}]
}
tracks

# OTA above the switches

set ota_y [expr {$top + 1.0}]
ota_at [expr {$bank_right + 1.0}] $ota_y {inp vcm}

# 11 by 13 units inside a ring of dummy units

common_centroid integ5_caps 13 15 {
    cint5 {sum out}
    k5_w3 {sum w3}
    b5_i4 {right left_i4}
    b5_v5 {right left_v5}
} [expr {$bank_right + 7.5}] [expr {$ota_y + $ota_height + 6.0}]

bank_lines $ports
select top cell
file mkdir build/layout
gds write build/layout/integ5.gds
quit -noprompt
