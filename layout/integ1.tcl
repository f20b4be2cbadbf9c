source layout/paint.tcl
source layout/ota.tcl
source layout/tgate.tcl
source layout/array.tcl

start integ1

set ports {in i2 w3 out sum inn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb
    p1ev p1evb p2ev p2evb cal_short cal_shortb rst rstb pd ibias vdd vss}
set bank_right [bank [concat $ports {right selected left_in left_v1 left_i2}]]

# switches in one row, the phases below and the plates above

set top [channel clock 2.0 {p2evb p2ev p1eb p1e cal_shortb cal_short p2b p2 p1vb p1v p1b p1 p2vb p2v}]
set row [expr {$top + 1.7}]
set top [channel signal [expr {$row + 4 + 1.3}] {vss vdd left_i2 i2 left_v1 out left_in selected in vcm right sum}]
set x [expr {$bank_right + 3.0}]
foreach {a b c cb} {
    right sum p1e p1eb
    right vcm p2ev p2evb
    in selected cal_shortb cal_short
    vcm selected cal_short cal_shortb
    selected left_in p2 p2b
    vcm left_in p1v p1vb
    out left_v1 p1 p1b
    vcm left_v1 p2v p2vb
    i2 left_i2 p1 p1b
    vcm left_i2 p2v p2vb
} {
    tgate_at $x $row $a $b $c $cb clock signal
    set x [expr {$x + $tgate_width}]
}
tracks

# OTA above the switches

set ota_y [expr {$top + 1.0}]
ota_at [expr {$bank_right + 1.0}] $ota_y {inp vcm}

# 9 by 11 units inside a ring of dummy units

common_centroid integ1_caps 11 13 {
    cint1 {sum out}
    k1_w3 {sum w3}
    b1_in {right left_in}
    b1_v1 {right left_v1}
    b1_i2 {right left_i2}
} [expr {$bank_right + 7.5}] [expr {$ota_y + $ota_height + 6.0}]

bank_lines $ports
select top cell
file mkdir build/layout
gds write build/layout/integ1.gds
quit -noprompt
