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

# one calibration log of the case for each sample, with its own offsets
proc write_samples {spec samples} {
    foreach {folder trimmed untrimmed} $samples {
        set text [case_text datasheet_sample_command.txt]
        set text [regsub -line {^offset_trimmed_signed_mv = .*$} $text "offset_trimmed_signed_mv = $trimmed"]
        set text [regsub -line {^offset_untrimmed_signed_mv = .*$} $text "offset_untrimmed_signed_mv = $untrimmed"]
        write_case [file join $spec calibration $folder command.log] $text
    }
}

proc case_run {name} {
    set spec [file join $::root build tests $name spec]
    file delete -force [file dirname $spec]
    write_case [file join $spec table.md] [case_text datasheet_table.md]
    write_case [file join $spec values.csv] [case_text datasheet_values.csv]
    write_samples $spec {
        tt_sample_1 -1.2876 1.2392
        tt_sample_2 0.5 -6.4379
        ff_cold_sample_1 3.6495 -12.243
        ff_cold_sample_2 -0.0415 4.1
    }
    return $spec
}

proc case_data {spec} {
    set config [datasheet::read_config [file join $::root tests cases datasheet_config.toml]]
    set rows [datasheet::classify $config [datasheet::read_table [file join $spec table.md]]]
    set values [datasheet::read_values [file join $spec values.csv]]
    set samples [datasheet::read_samples $spec $rows $values]
    return [list $config $rows $values $samples]
}

proc lines_of {rows pattern} {
    return [lsearch -all -inline -glob $rows $pattern]
}

test datasheet-parse-known {
    set rows [datasheet::read_table [file join $root tests cases datasheet_table.md]]
    expect_true "seventeen rows" {[llength $rows] == 17}
    expect_true "gain row met" {[dict get [lindex $rows 1] state] eq "met"}
    expect_near "gain row worst" [dict get [lindex $rows 1] worst] 0.036 1e-9
    expect_true "noise row not measured" {[dict get [lindex $rows 9] state] eq "not measured"}
    expect_true "noise row stretch" {[dict get [lindex $rows 9] stretch]}
    expect_true "gain row not stretch" {![dict get [lindex $rows 1] stretch]}

    set values [datasheet::read_values [file join $root tests cases datasheet_values.csv]]
    set sigma [lsearch -inline -index 1 $values comparator_offset]
    expect_true "corner of a sigma row" {[dict get $sigma corner] eq "ss_cold"}
    expect_near "value of a sigma row" [dict get $sigma value] 0.5803 1e-4
    set sample [lsearch -inline -index 3 $values "ff_cold sample 1"]
    expect_true "corner of a sample" {[dict get $sample corner] eq "ff_cold"}

    set sample [datasheet::calibration_sample [file join $root tests cases datasheet_sample_command.txt]]
    expect_near "trimmed offset" [dict get $sample offset_trimmed_signed_mv] -1.2876 1e-9
    expect_near "untrimmed offset" [dict get $sample offset_untrimmed_signed_mv] 1.2392 1e-9
    expect_true "code" {[dict get $sample code] == 15}

    expect_true "three significant figures" {[datasheet::figure 0.036] eq "0.0360"
        && [datasheet::figure 37.793] eq "37.8" && [datasheet::figure 198.75] eq "199"
        && [datasheet::figure -12.243] eq "-12.2" && [datasheet::figure 1234.6] eq "1235"}
}

test datasheet-classes {
    lassign [case_data [case_run datasheet_classes]] config rows
    set class [dict create]
    foreach row $rows {
        dict set class [dict get $row name] [dict get $row class]
    }
    foreach name {gain_2k_typ gain_2k atten_5k ripple offset_trimmed offset_untrimmed wakeup
            idd_active idd_powerdown noise wakeup_cal} {
        expect_true "$name is a characteristic" {[dict get $class $name] eq "characteristic"}
    }
    foreach name {ota_phase_margin gain_2k_margin comparator_offset bias_ok_trip trim_step
            comparator_decision_held} {
        expect_true "$name is a verification row" {[dict get $class $name] eq "verification"}
    }
    set margin [lsearch -inline -index 1 -exact [lmap row $rows {list [dict get $row origin] [dict get $row name]}] gain_2k_margin]
    expect_true "a row of the configuration itself is the design's" {[lindex $margin 0] eq "design"}
}

test datasheet-characteristics-known {
    lassign [case_data [case_run datasheet_known]] config rows values samples
    set corners [lmap block [dict get $config corner] {dict get $block name}]
    set figures [datasheet::characteristic_figures $rows $values $samples]
    set lines [datasheet::characteristic_lines $rows $figures $corners]
    set expected {
        "| parameter | conditions | minimum | typical | maximum | unit |"
        "|---|---|---|---|---|---|"
        "| Gain at 2 kHz | tones of 300 mV peak at 2 and 5 kHz together, IN through 1 kOhm, fit of 256 held samples, schematic with every integrator extracted | 0.0269 | 0.0334 | 0.0360 | dB |"
        "| | guaranteed bound, met at every corner | -0.5 | | 0.5 | dB |"
        "| Attenuation at 5 kHz below the gain at 2 kHz | the same tones and fit, schematic with every integrator extracted | 37.6 | 37.8 | 37.8 | dB |"
        "| | guaranteed bound, met at every corner | 32 | | | dB |"
        "| Passband ripple, 100 to 3400 Hz | block parameters of the corner, model | 0.0884 | 0.0891 | 0.0906 | dB |"
        "| | guaranteed bound, met at every corner | | | 0.15 | dB |"
        "| Output offset after trim | CAL_EN high, OTA and comparator offsets from mismatch, largest magnitude of 2 mismatch samples a corner, at tt, ff_cold only, model | | 1.29 | 3.65 | mV |"
        "| | guaranteed bound, met at tt, ff_cold only | | | 8 | mV |"
        "| Output offset before trim | the same samples before the search, largest magnitude of 2 mismatch samples a corner, at tt, ff_cold only, model | | 6.44 | 12.2 | mV |"
        "| Output noise, rms, 100 to 3400 Hz | estimate from the kT/C of every switched branch and each OTA's .noise counted in band only, without the noise that sampling folds into the band, not measured in this run, schematic | | | | uV |"
        "| | limit of the specification, not measured in this run | | | 100 | uV |"
        "| Supply current, active | the tones of the gain row, CLK running, at tt only, schematic with every integrator extracted | | 199 | | uA |"
        "| | guaranteed bound, met at tt only | | | 260 | uA |"
        "| Supply current, power-down | PD high, logic included, the largest of CLK running, stopped high and stopped low, at ff_hot only, schematic with every integrator extracted | | | 3.15 | uA |"
        "| | guaranteed bound, met at ff_hot only | | | 10 | uA |"
        "| Wake-up time | from the fall of PD to the bias within 5% and every integrator within 10 mV of mid-rail, after 10 us of power-down, PD released at four phases of CLK a quarter period apart, no mismatch, schematic with every integrator extracted | 1.59 | 2.10 | 3.37 | us |"
        "| | guaranteed bound, met at every corner | | | 20 | us |"
        "| Wake-up time with calibration | CAL_EN high, from the fall of PD to READY, model | 13.0 | 13.0 | 13.0 | ms |"
        "| | stretch target, met at every corner, not guaranteed | | | 15 | ms |"
    }
    foreach line $lines want $expected {
        expect_true "line '$want'" {$line eq $want}
    }

    # the same table from the values in the other order
    set reversed [datasheet::characteristic_figures $rows [lreverse $values] $samples]
    expect_true "values in the other order" {[datasheet::characteristic_lines $rows $reversed $corners] eq $lines}
}

test datasheet-noise-bound-is-an-estimate {
    set spec [case_run datasheet_noise]
    write_case [file join $spec table.md] [string map \
        {"| at most 100 |  | uV |  |  |  | not measured (stretch) |" "| at most 100 | 78.5 | uV | ff_hot | 58.9 | 78.5 | met (stretch) |"} \
        [case_text datasheet_table.md]]
    set values [case_text datasheet_values.csv]
    foreach {corner value} {tt 67.3 ss_hot 75.1 ss_cold 58.9 ff_cold 60.2 ff_hot 78.5} {
        append values "noise,$corner,$value,uV,schematic\n"
    }
    write_case [file join $spec values.csv] $values
    lassign [case_data $spec] config rows values samples
    set corners [lmap block [dict get $config corner] {dict get $block name}]
    set lines [datasheet::characteristic_lines $rows [datasheet::characteristic_figures $rows $values $samples] $corners]
    expect_true "noise figures" {[llength [lines_of $lines "| Output noise, rms, 100 to 3400 Hz | * | 58.9 | 67.3 | 78.5 | uV |"]] == 1}
    expect_true "noise bound by the estimate" \
        {[llength [lines_of $lines "| | stretch target, met at every corner by this estimate, not guaranteed | | | 100 | uV |"]] == 1}
    expect_true "other stretch bound plain" \
        {[llength [lines_of $lines "| | stretch target, met at every corner, not guaranteed | | | 15 | ms |"]] == 1}
}

test datasheet-largest-offset {
    expect_near "larger magnitude last" [datasheet::largest_magnitude {6.4379 -12.243}] 12.243 1e-9
    expect_near "larger magnitude first" [datasheet::largest_magnitude {-12.243 6.4379}] 12.243 1e-9
    expect_near "positive over negative" [datasheet::largest_magnitude {-3.2 4.5 1.1}] 4.5 1e-9
    expect_error "no value" "*no value*" {datasheet::largest_magnitude {}}

    # samples of a corner in both orders
    set spec [case_run datasheet_offsets]
    lassign [case_data $spec] config rows values
    write_samples $spec {ff_cold_sample_1 -0.0415 4.1 ff_cold_sample_2 3.6495 -12.243}
    set samples [datasheet::read_samples $spec $rows $values]
    set figures [datasheet::characteristic_figures $rows $values $samples]
    expect_near "before trim, largest sample second" [dict get $figures calibration.offset_untrimmed_mv ff_cold] 12.243 1e-9
    expect_near "after trim, largest sample second" [dict get $figures calibration.offset_trimmed_mv ff_cold] 3.6495 1e-9
    write_samples $spec {ff_cold_sample_1 3.6495 -12.243 ff_cold_sample_2 -0.0415 4.1}
    set samples [datasheet::read_samples $spec $rows $values]
    set figures [datasheet::characteristic_figures $rows $values $samples]
    expect_near "before trim, largest sample first" [dict get $figures calibration.offset_untrimmed_mv ff_cold] 12.243 1e-9
    expect_near "before trim at tt" [dict get $figures calibration.offset_untrimmed_mv tt] 6.4379 1e-9
}

test datasheet-verification-known {
    lassign [case_data [case_run datasheet_verification]] config rows
    set lines [datasheet::verification_lines $rows]
    expect_true "six rows under the header" {[llength $lines] == 8}
    set expected {
        "| phase margin of each OTA with its switched load | at least 60 | 67.501 | deg | ff_hot | schematic with every integrator extracted | specification | met |"
        "| gain at 2 kHz within half the specification's band | at least -0.25, at most 0.25 | 0.036 | dB | ff_cold | schematic with every integrator extracted | design | met |"
        "| comparator input offset with transistor mismatch | at most 1 | 0.5803 | mV | ss_cold, sigma of 20 samples | schematic | design | met |"
        "| BIAS_OK trip point in per cent of the final bias current | at least 50, at most 95 | 88.4 | % | ff_cold | schematic | design | met |"
        "| trim step at OUT | no limit | 1.98 to 2.41 | mV | over the run | schematic with every integrator extracted | design | measured |"
        "| comparator decision held until the next strobe | at least 1 | 0 | | ss_hot | schematic | design | not met |"
    }
    foreach line [lrange $lines 2 end] want $expected {
        expect_true "line '$want'" {$line eq $want}
    }
    expect_true "no characteristic among them" {[llength [lines_of $lines "*gain at 2 kHz |*"]] == 0}
}

test datasheet-document {
    lassign [case_data [case_run datasheet_document]] config rows values samples
    set figures [datasheet::characteristic_figures $rows $values $samples]
    set run [dict create commit 1a2b3c4 date 2027-01-04 verdict OPEN \
        pending [dict create comparator_decision_held "the held decision is being redrawn"]]
    set areas [dict create integ1 {55521.4 PASS} integ2 {52586.0 PASS} integ3 {69302.6 PASS} \
        integ4 {52586.0 PASS} integ5 {58742.9 FAIL}]
    set text [datasheet::document $config $rows $figures {} $run plots/integrators_layout.png $areas]
    set lines [split $text \n]
    expect_true "begins with the design" {[lindex $lines 0] eq "# mazelin datasheet"
        && [string match "mazelin is a fifth-order*" [lindex $lines 2]]}
    set order [lmap heading {"## Pins" "## Operation" "### Power-down and wake-up" "### Calibration"
            "### Output timing" "## Operating conditions" "## Electrical characteristics"
            "## Verification" "## Characteristic curves" "## Layout" "## Source of the figures"} {
        lsearch -exact $lines $heading
    }]
    expect_true "every section once, in order" {-1 ni $order && $order eq [lsort -integer $order]}
    expect_true "run named by commit and date" {[string match "*at commit `1a2b3c4`, which finished on 2027-01-04 with the verdict OPEN*" $text]}
    expect_true "no folder of the machine" {![string match "*$::root*" $text] && ![string match "*/tmp*" $text]}
    expect_true "duty cycle of CLK" {[llength [lines_of $lines "| CLK | digital in | clock, 128 kHz, 45% to 55% duty cycle |"]] == 1
        && [llength [lines_of $lines "| CLK duty cycle | 45 | 50 | 55 | % |"]] == 1
        && [string match "*run at 45% and 55% duty at ss_cold and ff_hot outside CI, as recorded in the design notes*" $text]}
    expect_true "supply and temperature from the corners" {[llength [lines_of $lines "| Supply, VDD | 1.62 | 1.8 | 1.98 | V |"]] == 1
        && [llength [lines_of $lines "| Temperature | -40 | 27 | 125 | C |"]] == 1}
    expect_true "open row with its reason" {[llength [lines_of $lines "| comparator_decision_held | not met | the held decision is being redrawn |"]] == 1}
    expect_true "stretch row not measured" {[llength [lines_of $lines "| noise | not measured, stretch | not listed |"]] == 1}
    expect_true "no plot of a run without plots" {[llength [lines_of $lines "!\\\[magnitude*"]] == 0}
    expect_true "area of each integrator with its verdict" {[llength [lines_of $lines "| integ3 | 69303 um2 | `signoff/integ3.toml`, PASS |"]] == 1
        && [llength [lines_of $lines "| integ5 | 58743 um2 | `signoff/integ5.toml`, FAIL |"]] == 1}
    set characteristics [lsearch -exact $lines "## Electrical characteristics"]
    set verification [lsearch -exact $lines "## Verification"]
    set bias [lsearch -glob $lines "| BIAS_OK trip point*"]
    expect_true "a new design row in the verification table" {$bias > $verification}
    set gain [lsearch -glob $lines "| Gain at 2 kHz |*"]
    expect_true "gain among the characteristics" {$gain > $characteristics && $gain < $verification}
}

test datasheet-run-named {
    set commit [exec git -C $root rev-parse --short HEAD]
    set path design/prototype.txt
    set hash [sha2::sha256 -hex -file [file join $root $path]]
    expect_true "commit of the checkout" {[datasheet::run_commit $root [dict create $path $hash]] eq $commit}
    expect_true "files that git does not track are left out" {
        [datasheet::run_commit $root [dict create $path $hash build/xschem/ota.spice 0000]] eq $commit}
    expect_error "an input that the run read otherwise" "*other versions of design/prototype.txt than commit*" {
        datasheet::run_commit $root [dict create $path [string repeat 0 64]]
    }

    set report [file join $root build tests datasheet_date report.json]
    write_case $report "{}\n"
    file mtime $report [clock scan "2027-01-04 23:30:00" -gmt 1]
    expect_true "date of the run" {[datasheet::run_date $report] eq "2027-01-04"}
}

test datasheet-parse-garbled {
    set dir [file join $root build tests datasheet_garbled]
    set path [file join $dir values.csv]
    write_case $path [string map {0.0334 0.0.334} [case_text datasheet_values.csv]]
    expect_error "garbled value" "*line 2 of values.csv*not numeric*" {
        datasheet::read_values $path
    }
    write_case $path [string map {,schematic {}} [case_text datasheet_values.csv]]
    expect_error "a field missing" "*has 4 fields, expected 5*" {
        datasheet::read_values $path
    }

    set path [file join $dir table.md]
    write_case $path [string map {"| 0.0269 " ""} [case_text datasheet_table.md]]
    expect_error "a cell missing" "*line 4 of table.md is not a row of 8 cells*" {
        datasheet::read_table $path
    }
    write_case $path [string map {"| met (stretch) |" "| passed |"} [case_text datasheet_table.md]]
    expect_error "unknown status" "*unknown status 'passed'*" {
        datasheet::read_table $path
    }

    set path [file join $dir command.log]
    write_case $path [string map {"code = 15" "code = 15.5"} [case_text datasheet_sample_command.txt]]
    expect_error "code not an integer" "*code in*is not an integer*" {
        datasheet::calibration_sample $path
    }
    write_case $path [regsub -line {^offset_trimmed_signed_mv.*$} [case_text datasheet_sample_command.txt] {}]
    expect_error "trimmed offset missing" "*no line offset_trimmed_signed_mv*" {
        datasheet::calibration_sample $path
    }

    set config [datasheet::read_config [file join $root tests cases datasheet_config.toml]]
    set table [datasheet::read_table [file join $root tests cases datasheet_table.md]]
    expect_error "a row of table.md missing" "*row bias_ok_trip of the configuration is not in table.md*" {
        datasheet::classify $config [lsearch -all -inline -not -glob $table "*BIAS_OK*"]
    }
    expect_error "a row of table.md unknown" "*row 'a row of no configuration' of table.md*" {
        datasheet::classify $config [concat $table [list [dict replace [lindex $table 0] about "a row of no configuration"]]]
    }
}

test datasheet-missing-inputs {
    set spec [case_run datasheet_missing_sample]
    lassign [case_data $spec] config rows values
    file delete [file join $spec calibration ff_cold_sample_2 command.log]
    expect_error "a sample's log missing" "*no file *ff_cold_sample_2/command.log*" {
        datasheet::read_samples $spec $rows $values
    }

    set rows [lsearch -all -inline -not -glob $rows "*filter.idd_active_ua*"]
    expect_error "a characteristic with no row" "*no row of the specification has the figure filter.idd_active_ua*" {
        datasheet::characteristic_figures $rows $values {}
    }

    set run [file join $root build tests datasheet_missing]
    file delete -force $run
    write_case [file join $run report.json] "{\"name\": \"mazelin\", \"verdict\": \"OPEN\", \"inputs\": {}}\n"
    write_case [file join $run spec table.md] [case_text datasheet_table.md]
    expect_error "no values.csv" "datasheet: no file *spec/values.csv*" {
        exec tclsh [file join $root scripts datasheet.tcl] $run [file join $run doc]
    }
    expect_true "no document written" {![file exists [file join $run doc datasheet.md]]}
    write_case [file join $run report.json] "{\"name\": \"mazelin\", \"verdict\": \"OPEN\"}\n"
    expect_error "no inputs in the report" "datasheet: *report.json holds no inputs*" {
        exec tclsh [file join $root scripts datasheet.tcl] $run [file join $run doc]
    }
    file delete [file join $run report.json]
    expect_error "no report" "datasheet: no file *report.json*" {
        exec tclsh [file join $root scripts datasheet.tcl] $run [file join $run doc]
    }
    expect_true "still no document" {![file exists [file join $run doc datasheet.md]]}
}

test datasheet-integrator-areas {
    set folder [file join $root build tests datasheet_areas]
    file delete -force $folder
    foreach cell {integ1 integ2 integ3 integ4 integ5} {
        write_case [file join $folder $cell report.json] "{\"verdict\": \"PASS\", \"figures\": {\"$cell.area_um2\": 50000.5}}\n"
    }
    set areas [datasheet::integrator_areas $folder]
    expect_true "five integrators" {[dict keys $areas] eq {integ1 integ2 integ3 integ4 integ5}}
    expect_true "area and verdict" {[dict get $areas integ4] eq {50000.5 PASS}}
    write_case [file join $folder integ2 report.json] "{\"verdict\": \"PASS\", \"figures\": {}}\n"
    expect_error "a report without the area" "*holds no area or verdict of integ2*" {
        datasheet::integrator_areas $folder
    }
    write_case [file join $folder integ2 report.json] "{\"verdict\": \"PASS\", \"figures\": {\"integ2.area_um2\": 50000.5}}\n"
    file delete [file join $folder integ3 report.json]
    expect_error "a configuration not run" "*no file*integ3*report.json*" {
        datasheet::integrator_areas $folder
    }
}
