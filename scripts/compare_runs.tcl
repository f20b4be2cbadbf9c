package require csv

# figures of one values.csv by row and corner, with the order of first appearance
proc read_values {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fd [open $path]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    if {[lindex [csv::split [lindex $lines 0]] 0] ne "row"} {
        error "$path does not start with the columns of values.csv"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] < 3} {
            error "$path has a line of [llength $fields] fields: $line"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            error "$path has a value that is not numeric: $line"
        }
        set corner [lindex [split $where " ,"] 0]
        dict lappend values $row $corner $value
    }
    return $values
}

# one value, or the range of several, in four significant figures
proc shown {values} {
    if {![llength $values]} {
        return "none"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low == $high} {
        return [format %.4g $low]
    }
    return "[format %.4g $low] to [format %.4g $high]"
}

proc corner_values {values row corner} {
    if {![dict exists $values $row]} {
        return {}
    }
    set found {}
    foreach {where value} [dict get $values $row] {
        if {$where eq $corner} {
            lappend found $value
        }
    }
    return $found
}

# a list-table of every row at every corner, before and after, with an empty cell where neither
# run has a figure
proc compare {before after corners} {
    set rows [dict keys $before]
    foreach row [dict keys $after] {
        if {$row ni $rows} {
            lappend rows $row
        }
    }
    set text ".. list-table::\n   :header-rows: 1\n\n   * - row\n"
    foreach corner $corners {
        append text "     - $corner\n"
    }
    foreach row $rows {
        set cells {}
        foreach corner $corners {
            set old [shown [corner_values $before $row $corner]]
            set new [shown [corner_values $after $row $corner]]
            if {$old eq "none" && $new eq "none"} {
                lappend cells ""
            } elseif {$old eq $new} {
                lappend cells $old
            } else {
                lappend cells "$old, now $new"
            }
        }
        append text "   * - ``$row``\n"
        foreach cell $cells {
            append text [string trimright "     - $cell"] \n
        }
    }
    return $text
}

if {[info script] ne $::argv0} {
    return
}

if {$argc != 2} {
    puts stderr "usage: tclsh scripts/compare_runs.tcl BEFORE/values.csv AFTER/values.csv"
    exit 2
}
if {[catch {
    puts -nonewline [compare [read_values [lindex $argv 0]] [read_values [lindex $argv 1]] \
        {tt ss_hot ss_cold ff_cold ff_hot}]
} message]} {
    puts stderr "compare_runs: $message"
    exit 1
}
