source [file join $root scripts datasheet.tcl]

proc write_case {path text} {
    file mkdir [file dirname $path]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

proc case_text {name} {
    return [datasheet::read_text [file join $::root tests cases $name]]
}

test datasheet-parse-known {
    set rows [datasheet::read_table [file join $root tests cases datasheet_table.md]]
    expect_true "three rows" {[llength $rows] == 3}
    expect_true "gain row met" {[dict get [lindex $rows 0] state] eq "met"}
    expect_near "gain row worst" [dict get [lindex $rows 0] worst] 0.036 1e-9
    expect_true "untrimmed row not measured" {[dict get [lindex $rows 1] state] eq "not measured"}
    expect_true "untrimmed row stretch" {[dict get [lindex $rows 1] stretch]}
    expect_true "gain row not stretch" {![dict get [lindex $rows 0] stretch]}

    set values [datasheet::read_values [file join $root tests cases datasheet_values.csv]]
    expect_true "three values" {[llength $values] == 3}
    expect_true "corner of a sampled row" {[dict get [lindex $values 2] corner] eq "ss_cold"}
    expect_near "value of a sampled row" [dict get [lindex $values 2] value] 0.5803 1e-4

    set sample [datasheet::calibration_sample [file join $root tests cases datasheet_sample.log]]
    expect_near "trimmed offset" [dict get $sample offset_trimmed_signed_mv] -1.2876 1e-9
    expect_near "untrimmed offset" [dict get $sample offset_untrimmed_signed_mv] 1.2392 1e-9
    expect_true "code" {[dict get $sample code] == 15}
}

test datasheet-parse-garbled {
    set dir [file join $root build tests datasheet_garbled]
    set path [file join $dir values.csv]
    write_case $path [string map {0.036 0.0.36} [case_text datasheet_values.csv]]
    expect_error "garbled value" "*line 3 of values.csv*not numeric*" {
        datasheet::read_values $path
    }
    write_case $path [string map {,schematic {}} [case_text datasheet_values.csv]]
    expect_error "a field missing" "*has 4 fields, expected 5*" {
        datasheet::read_values $path
    }

    set path [file join $dir table.md]
    write_case $path [string map {"| 0.0269 " ""} [case_text datasheet_table.md]]
    expect_error "a cell missing" "*line 3 of table.md is not a row of 8 cells*" {
        datasheet::read_table $path
    }
    write_case $path [string map {"met on the schematic |" "passed |"} [case_text datasheet_table.md]]
    expect_error "unknown status" "*unknown status 'passed'*" {
        datasheet::read_table $path
    }

    set path [file join $dir command.log]
    write_case $path [string map {"code = 15" "code = 15.5"} [case_text datasheet_sample.log]]
    expect_error "code not an integer" "*code in*is not an integer*" {
        datasheet::calibration_sample $path
    }
    write_case $path [regsub -line {^offset_trimmed_signed_mv.*$} [case_text datasheet_sample.log] {}]
    expect_error "trimmed offset missing" "*no line offset_trimmed_signed_mv*" {
        datasheet::calibration_sample $path
    }
}

test datasheet-missing-values {
    set run [file join $root build tests datasheet_missing]
    file delete -force $run
    write_case [file join $run report.json] "{\"name\": \"mazelin\", \"verdict\": \"OPEN\"}\n"
    write_case [file join $run spec table.md] [case_text datasheet_table.md]
    expect_error "no values.csv" "datasheet: no file *spec/values.csv*" {
        exec tclsh [file join $root scripts datasheet.tcl] $run [file join $run doc]
    }
    expect_true "no document written" {![file exists [file join $run doc datasheet.md]]}
    file delete [file join $run report.json]
    expect_error "no report" "datasheet: no file *report.json*" {
        exec tclsh [file join $root scripts datasheet.tcl] $run [file join $run doc]
    }
}
