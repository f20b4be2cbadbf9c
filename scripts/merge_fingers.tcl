set usage "usage: tclsh scripts/merge_fingers.tcl EXTRACTED MERGED"
if {[llength $argv] != 2} {
    puts stderr $usage
    exit 1
}
lassign $argv extracted merged_path

if {[catch {
    set fd [open $extracted]
    set lines [split [read $fd] \n]
    close $fd
} message]} {
    puts stderr "merge_fingers: $message"
    exit 1
}

# Magic writes one instance a finger. Fingers of one device share their nets, their model and
# their size, so each device becomes one instance with m and mult set to its count, which
# ngspice evaluates once. mult keeps the kit's mismatch at that of the fingers together.
# An element whose terminals all lie on one net carries nothing and is left out.
set output {}
set fingers [dict create]
set order {}
set kept 0
set dropped 0
set merged 0
foreach line $lines {
    if {![regexp {^[XxCc]} $line]} {
        if {[string match .ends* $line]} {
            foreach key $order {
                lassign [dict get $fingers $key] first count areas
                lassign $areas ad pd as ps
                lassign $first name drain gate source body model
                lappend output [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g %s mult=%d m=%d" \
                    $name $drain $gate $source $body $model \
                    [expr {double($ad) / $count}] [expr {double($pd) / $count}] [expr {double($as) / $count}] [expr {double($ps) / $count}] \
                    [lindex $key end] $count $count]
                incr merged
            }
            set fingers [dict create]
            set order {}
        }
        lappend output $line
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    set model [lsearch -inline -glob $fields sky130_fd_pr__*]
    if {[string match {[Cc]*} $line]} {
        set nets [lrange $fields 1 2]
    } elseif {[string match *fet_* $model]} {
        set nets [lrange $fields 1 4]
    } else {
        set nets [lrange $fields 1 [lsearch $fields $model]-1]
    }
    if {[llength [lsort -unique $nets]] == 1} {
        incr dropped
        continue
    }
    if {![string match *fet_* $model]} {
        lappend output $line
        incr kept
        continue
    }

    lassign $fields name drain gate source body
    set parameters [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $field -> key value] || $key ni {ad pd as ps w l}} {
            puts stderr "merge_fingers: $extracted: unexpected field $field in $name"
            exit 1
        }
        dict set parameters $key $value
    }
    foreach key {ad pd as ps w l} {
        if {![dict exists $parameters $key]} {
            puts stderr "merge_fingers: $extracted: $name has no $key"
            exit 1
        }
    }
    set size "w=[dict get $parameters w] l=[dict get $parameters l]"
    set key [list [lsort [list $drain $source]] $gate $body $model $size]
    set areas [lmap area {ad pd as ps} {dict get $parameters $area}]
    if {[dict exists $fingers $key]} {
        lassign [dict get $fingers $key] first count sums
        if {$drain ne [lindex $first 1]} {
            set areas [concat [lrange $areas 2 3] [lrange $areas 0 1]]
        }
        dict set fingers $key [list $first [incr count] [lmap sum $sums area $areas {expr {$sum + $area}}]]
    } else {
        dict set fingers $key [list [list $name $drain $gate $source $body $model] 1 $areas]
        lappend order $key
    }
}

set fd [open $merged_path w]
puts $fd "* $extracted with the fingers of each transistor merged, written by scripts/merge_fingers.tcl"
puts -nonewline $fd [join $output \n]
close $fd
puts "merge_fingers: $merged_path holds $merged transistors and $kept other elements, $dropped elements on one net left out"
