set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sinefit.tcl]

set clock 128000.0
set tones {2000.0 5000.0}
set period [expr {1.0 / $clock}]

# OUT is held while CLK is low, in the second half of each period, and integ5 transfers
# while CLK is high
set offset [expr {0.9 * $period}]
set transfer_end [expr {0.49 * $period}]

set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
if {[catch {
    lassign [sinefit::read_samples [file join $dir out.txt]] times values
    lassign [sinefit::held_samples $times $values $period $offset 256] out_times out_values
    set hint 0
    set end_values [lmap t $out_times {
        sinefit::interpolate $times $values [expr {$t - $offset + $transfer_end}] hint
    }]
    lassign [sinefit::read_samples [file join $dir source.txt]] times values
    lassign [sinefit::held_samples $times $values $period $offset 256] in_times in_values
    set out [sinefit::fit $out_times $out_values $tones]
    set in [sinefit::fit $in_times $in_values $tones]
} message]} {
    puts stderr "filter_post: $message"
    exit 1
}

lassign [dict get $out amplitudes] out2k out5k
lassign [dict get $in amplitudes] in2k in5k
set gain2k [expr {20.0 * log10($out2k / $in2k)}]
set gain5k [expr {20.0 * log10($out5k / $in5k)}]
puts [format "gain_2k_db = %.4f" $gain2k]
puts [format "atten_5k_db = %.3f" [expr {$gain2k - $gain5k}]]
puts [format "out_dc_v = %.5f" [dict get $out dc]]
puts [format "fit_first_period = %d" [expr {int(round([lindex $out_times 0] / $period - 0.9))}]]
puts [format "fit_last_period = %d" [expr {int(round([lindex $out_times end] / $period - 0.9))}]]

# OUT at the end of the transfer phase against the level that it holds
set settling 0.0
foreach held $out_values late $end_values {
    set settling [expr {max($settling, abs($late - $held))}]
}
puts [format "out_settling_mv = %.3f" [expr {1000.0 * $settling}]]
