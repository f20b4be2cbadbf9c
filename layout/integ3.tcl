source layout/paint.tcl
source layout/ota.tcl
source layout/tgate.tcl
source layout/array.tcl

start integ3

set ports {i2 i4 v1 v5 out sum inn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb
    p1ev p1evb p2ev p2evb rst rstb pd ibias vdd vss}
set bank_right [bank [concat $ports {right left_i2 left_i4}]]

# switches in one row, the phases below and the plates above

set top [channel clock 2.0 {p2evb p2ev p1eb p1e p1b p1 p2vb p2v p2b p2 p1vb p1v}]
set row [expr {$top + 1.7}]
set top [channel signal [expr {$row + 4 + 1.3}] {vss vdd left_i4 i4 left_i2 i2 vcm right sum}]
set x [expr {$bank_right + 3.0}]
foreach {a b c cb} {
    right sum p1e p1eb
    right vcm p2ev p2evb
    i2 left_i2 p1 p1b
    vcm left_i2 p2v p2vb
    i4 left_i4 p2 p2b
    vcm left_i4 p1v p1vb
} {
    tgate_at $x $row $a $b $c $cb clock signal
    set x [expr {$x + $tgate_width}]
}
tracks

# OTA above the switches

set ota_y [expr {$top + 1.0}]
ota_at [expr {$bank_right + 1.0}] $ota_y {inp vcm}

# 13 by 15 units inside a ring of dummy units

common_centroid integ3_caps 15 17 {
    cint3 {sum out}
    k3_v1 {sum v1}
    k3_v5 {sum v5}
    b3_i2 {right left_i2}
    b3_i4 {right left_i4}
} [expr {$bank_right + 7.5}] [expr {$ota_y + $ota_height + 6.0}]

bank_lines $ports
select top cell
file mkdir build/layout
gds write build/layout/integ3.gds
quit -noprompt
