source layout/paint.tcl
source layout/ota.tcl
source layout/tgate.tcl
source layout/array.tcl

start integ4

set ports {w3 v5 out sum inn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb
    p1ev p1evb p2ev p2evb rst rstb pd ibias vdd vss}
set bank_right [bank [concat $ports {right left_w3 left_v5}]]

# switches in one row, the phases below and the plates above

set top [channel clock 2.0 {p1evb p1ev p2eb p2e p2b p2 p1vb p1v}]
set row [expr {$top + 1.7}]
set top [channel signal [expr {$row + 4 + 1.3}] {vss vdd left_v5 v5 left_w3 w3 vcm right sum}]
set x [expr {$bank_right + 3.0}]
foreach {a b c cb} {
    right sum p2e p2eb
    right vcm p1ev p1evb
    w3 left_w3 p2 p2b
    vcm left_w3 p1v p1vb
    v5 left_v5 p2 p2b
    vcm left_v5 p1v p1vb
} {
    tgate_at $x $row $a $b $c $cb clock signal
    set x [expr {$x + $tgate_width}]
}
tracks

# OTA above the switches

set ota_y [expr {$top + 1.0}]
ota_at [expr {$bank_right + 1.0}] $ota_y {inp vcm}

# 9 by 13 units inside a ring of dummy units

common_centroid integ4_caps 11 15 {
    cint4 {sum out}
    b4_w3 {right left_w3}
    b4_v5 {right left_v5}
} [expr {$bank_right + 7.5}] [expr {$ota_y + $ota_height + 6.0}]

bank_lines $ports
select top cell
file mkdir build/layout
gds write build/layout/integ4.gds
quit -noprompt
