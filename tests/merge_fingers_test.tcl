proc merge_case {input} {
    set output [file join $::root build tests merged_fingers.spice]
    file mkdir [file dirname $output]
    exec tclsh [file join $::root scripts merge_fingers.tcl] $input $output
    set fd [open $output]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    return $lines
}

# X1 is the second finger of X0 with drain and source swapped, so its drain area belongs to
# the tail side
test merge-fingers-pair {
    set lines [merge_case [file join $root tests cases extracted_fingers.spice]]
    set left [lsearch -inline -glob $lines "X0 *"]
    expect_true "one instance for both fingers of the left device" {[llength [lsearch -all -glob $lines "X1 *"]] == 0}
    foreach {field value} {ad 3 pd 12 as 2 ps 8.5 mult 2 m 2} {
        regexp "$field=(\\S+)" $left -> read
        expect_near "$field of the left device" $read $value 1e-9
    }
    expect_true "right device kept alone" {[string match "* mult=1 m=1" [lsearch -inline -glob $lines "X2 *"]]}
    expect_true "dummy transistor left out" {[lsearch -glob $lines "X3 *"] < 0}
    expect_true "dummy capacitor left out" {[lsearch -glob $lines "X4 *"] < 0}
    expect_true "capacitor on one net left out" {[lsearch -glob $lines "C1 *"] < 0}
    expect_true "resistor kept" {[lsearch -glob $lines "X5 *"] >= 0}
    expect_true "coupling kept" {[lsearch -glob $lines "C0 *"] >= 0}
    expect_true "subcircuit closed" {[lindex $lines end] eq ".ends pair"}
}

test merge-fingers-unknown-field {
    set input [file join $root build tests fingers_with_nf.spice]
    set fd [open $input w]
    puts $fd ".subckt pair a b c vss\nX0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 nf=2\n.ends pair"
    close $fd
    expect_error "a field that the merge does not know" "*unexpected field nf=2*" {merge_case $input}
}
