# usage: tclsh scripts/plot_filter.tcl RUN_FOLDER PNG

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sinefit.tcl]

lassign $argv dir png
set period [expr {1.0 / 128000.0}]
set tones {2000.0 5000.0}

lassign [sinefit::read_samples [file join $dir out.txt]] times values
lassign [sinefit::held_samples $times $values $period [expr {0.9 * $period}] 256] sample_times samples
set fit [sinefit::fit $sample_times $samples $tones]

# waveform, held samples and fit over the fitted window
file mkdir [file dirname $png]
set data [file rootname $png].dat
set fd [open $data w]
set start [lindex $sample_times 0]
set pi [expr {acos(-1.0)}]
foreach t $times v $values {
    if {$t < $start - $period} continue
    puts $fd [format "%.9e %.6f" [expr {($t - $start) * 1e3}] $v]
}
puts $fd "\n"
foreach t $sample_times v $samples {
    set model [dict get $fit dc]
    foreach f $tones a [dict get $fit amplitudes] p [dict get $fit phases] {
        set model [expr {$model + $a * cos(2 * $pi * $f * $t + $p)}]
    }
    puts $fd [format "%.9e %.6f %.6f" [expr {($t - $start) * 1e3}] $v $model]
}
close $fd

set script [open "|gnuplot" w]
puts $script "set terminal png size 800,400"
puts $script "set output '$png'"
puts $script "set xlabel 'time in the fitted window (ms)'"
puts $script "set ylabel 'OUT (V)'"
puts $script "set key outside bottom center horizontal"
puts $script {set xrange [0:*]}
puts $script "plot '$data' index 0 using 1:2 with lines lc rgb '#b0b0b0' title 'OUT', '$data' index 1 using 1:2 with points pt 7 ps 0.4 lc rgb '#1f77b4' title 'held samples', '$data' index 1 using 1:3 with lines lc rgb '#d62728' title 'two-tone fit'"
close $script
puts "wrote $png"
