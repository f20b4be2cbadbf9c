# usage: tclsh scripts/bench_cpu.tcl PID FOLDER

set clock_ticks [exec getconf CLK_TCK]

# the fields of /proc/PID/stat after the command name, from the state on, or nothing
proc stat_fields {pid} {
    if {[catch {
        set fd [open /proc/$pid/stat]
        set stat [read $fd]
        close $fd
    }]} {
        return {}
    }
    return [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
}

# user and system time in ticks, and the start time that tells a reused PID apart
proc process_times {pid} {
    set fields [stat_fields $pid]
    if {![llength $fields]} {
        return {}
    }
    return [list [expr {[lindex $fields 11] + [lindex $fields 12]}] [lindex $fields 19]]
}

# the part of a process's working folder below folder, as its group, or nothing
proc process_group {pid folder} {
    if {[catch {file readlink /proc/$pid/cwd} cwd]} {
        return ""
    }
    set prefix $folder/
    if {![string match $prefix* $cwd]} {
        return ""
    }
    return [join [lrange [file split [string range $cwd [string length $prefix] end]] 0 1] /]
}

proc sample {folder seenName} {
    upvar $seenName seen
    foreach path [glob -nocomplain -directory /proc {[0-9]*}] {
        set pid [file tail $path]
        set group [process_group $pid $folder]
        if {$group eq ""} continue
        set times [process_times $pid]
        if {![llength $times]} continue
        lassign $times ticks start
        dict set seen "$pid $start" [list $group $ticks]
    }
}

proc totals {seen} {
    set sums [dict create]
    dict for {key entry} $seen {
        lassign $entry group ticks
        dict incr sums $group $ticks
    }
    return $sums
}

proc running {pid} {
    set fields [stat_fields $pid]
    return [expr {[llength $fields] && [lindex $fields 0] ne "Z"}]
}

if {[info script] ne $::argv0} {
    return
}

lassign $argv watched folder
if {$argc != 2 || ![string is integer -strict $watched]} {
    puts stderr "usage: tclsh scripts/bench_cpu.tcl PID FOLDER"
    exit 2
}
# CPU time of every process that works under the folder, summed by the first two parts of the
# path below it (spec/filter, faults/NAME). A process counts as at its last sample, so one that
# lives less than half a second is missed.
set folder [file normalize $folder]
set seen [dict create]
while {[running $watched]} {
    sample $folder seen
    after 500
}
dict for {group ticks} [totals $seen] {
    puts [format "%-40s %8.1f s" $group [expr {double($ticks) / $clock_ticks}]]
}
