# usage: tclsh scripts/datasheet.tcl RUN_FOLDER [DOC_FOLDER]

package require csv
package require json
package require sha256

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval datasheet {}

proc datasheet::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc datasheet::write_text {path text} {
    file mkdir [file dirname $path]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

proc datasheet::number {value where} {
    if {![string is double -strict $value]} {
        error "$where: '$value' is not numeric"
    }
    return $value
}

# Only the array tables and their plain keys are read. A value keeps its quotes stripped and a
# list stays as written, since the rows need no more than names, figures and flags.
proc datasheet::read_toml {path} {
    set blocks {}
    set block {}
    set kind ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> next]} {
            if {$kind ne ""} {lappend blocks $kind $block}
            set kind $next
            set block [dict create]
            continue
        }
        if {[regexp {^\[[\w.]+\]$} $line]} {
            if {$kind ne ""} {lappend blocks $kind $block}
            set kind ""
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "line $number of [file tail $path] is not a key and value"
        }
        regexp {^"(.*)"$} $value -> value
        if {$kind eq ""} {
            lappend blocks top [dict create $key $value]
        } else {
            dict set block $key $value
        }
    }
    if {$kind ne ""} {lappend blocks $kind $block}
    return $blocks
}

proc datasheet::read_config {path} {
    set blocks [read_toml $path]
    foreach {kind block} $blocks {
        if {$kind eq "top" && [dict exists $block include]} {
            set included [file join $::root [dict get $block include]]
            lappend blocks {*}[read_toml $included]
        }
    }
    set config [dict create spec {} corner {} bench {}]
    foreach {kind block} $blocks {
        if {$kind ni {spec corner bench}} continue
        if {![dict exists $block name]} {
            error "a \[\[$kind\]\] block of [file tail $path] or its include has no name"
        }
        if {$kind eq "spec" && ![dict exists $block figure]} {
            error "spec row [dict get $block name] has no figure"
        }
        dict lappend config $kind $block
    }
    if {[llength [dict get $config spec]] == 0} {
        error "no \[\[spec\]\] rows in [file tail $path] or its include"
    }
    return $config
}

proc datasheet::read_table {path} {
    set lines [lmap line [split [string trim [read_text $path]] \n] {string trim $line}]
    set header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    if {[lindex $lines 0] ne $header || ![regexp {^\|(-+\|){8}$} [lindex $lines 1]]} {
        error "[file tail $path] does not begin with the table header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [lmap cell [split $line |] {string trim $cell}]
        if {[llength $cells] != 10 || [lindex $cells 0] ne "" || [lindex $cells end] ne ""} {
            error "line $number of [file tail $path] is not a row of 8 cells"
        }
        lassign [lrange $cells 1 8] about limit worst unit where least greatest status
        if {![regexp {^(met|not met|not measured|measured)\M} $status -> state]} {
            error "line $number of [file tail $path] has an unknown status '$status'"
        }
        if {$state ne "not measured"} {
            foreach value [list $worst $least $greatest] {
                number $value "line $number of [file tail $path]"
            }
        }
        lappend rows [dict create about $about limit $limit worst $worst unit $unit \
            where $where least $least greatest $greatest status $status state $state \
            stretch [string match "*(stretch)*" $status]]
    }
    if {[llength $rows] == 0} {
        error "[file tail $path] has no rows"
    }
    return $rows
}

proc datasheet::read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "[file tail $path] does not begin with row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split [string trim $line]]
        if {[llength $fields] != 5} {
            error "line $number of [file tail $path] has [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit
        number $value "line $number of [file tail $path]"
        set corner [lindex [split [string trim [lindex [split $where ,] 0]]] 0]
        lappend values [dict create row $row where $where corner $corner value $value unit $unit]
    }
    return $values
}

# reasons by row, from lines NAME:spec:ROW REASON
proc datasheet::read_pending {path} {
    set reasons [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\S+:spec:(\S+)\s+(.+)$} [string trim $line] -> row reason]} {
            dict set reasons $row $reason
        }
    }
    return $reasons
}

proc datasheet::netlist_of {bench} {
    switch $bench {
        model - calibration {return "model"}
        agreement {return "model against transistors, integ5 extracted"}
        filter - wakeup - powerdown - ota - ota_offset - comparator_core - trim_core {
            return "schematic, integ5 extracted"
        }
        bias - vcm_buffer - clockgen - comparator - comparator_offset - trim_dac - noise {
            return "schematic"
        }
        logic {return "RTL in Icarus"}
        flow {return "OpenROAD flow"}
    }
    error "no netlist is known for the bench $bench"
}

proc datasheet::relative {path base} {
    set to [file split [file normalize $path]]
    set from [file split [file normalize $base]]
    set k 0
    while {$k < [llength $from] && [lindex $to $k] eq [lindex $from $k]} {
        incr k
    }
    set parts [lrepeat [expr {[llength $from] - $k}] ..]
    return [join [concat $parts [lrange $to $k end]] /]
}

proc datasheet::read_columns {path count} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $count} {
            error "line $number of $path has [llength $line] fields, expected $count"
        }
        foreach value $line {
            number $value "line $number of $path"
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

proc datasheet::calibration_sample {path} {
    set text [read_text $path]
    set sample [dict create]
    foreach key {offset_trimmed_signed_mv offset_untrimmed_signed_mv code} {
        if {![regexp -line "^$key = (\\S+)\\s*$" $text -> value]} {
            error "$path has no line $key = VALUE"
        }
        dict set sample $key [number $value "$key in $path"]
    }
    if {![string is integer -strict [dict get $sample code]]} {
        error "code in $path is not an integer"
    }
    return $sample
}

proc datasheet::gnuplot {commands} {
    variable work
    set path [file join $work plot.gp]
    write_text $path [join $commands \n]\n
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot failed: $message"
    }
}

proc datasheet::png {path key} {
    return [list "set terminal pngcairo noenhanced size 640,400 font 'Sans,9'" "set output '$path'" \
        "set grid lc rgb '#d0d0d0'" "set key $key"]
}

set colours {tt #1f77b4 ss_hot #d62728 ss_cold #9467bd ff_cold #2ca02c ff_hot #ff7f0e}

proc datasheet::main {run output} {
    variable work
    global root colours
    set spec [file join $run spec]
    set report_path [file join $run report.json]
    set report [json::json2dict [read_text $report_path]]
    foreach key {name verdict} {
        if {![dict exists $report $key]} {
            error "$report_path holds no $key"
        }
    }
    set name [dict get $report name]
    set config_name signoff/$name.toml
    set config [read_config [file join $root $config_name]]
    set table [read_table [file join $spec table.md]]
    set values [read_values [file join $spec values.csv]]
    set pending [read_pending [file join $root signoff pending]]
    set work [file join $root build datasheet]
    file mkdir $work [file join $output plots]

    # rows of the table by their words
    set specs [dict create]
    set by_figure [dict create]
    foreach block [dict get $config spec] {
        set about [expr {[dict exists $block about] ? [dict get $block about] : [dict get $block name]}]
        if {[dict exists $specs $about]} {
            error "two rows of $config_name read '$about'"
        }
        dict set specs $about $block
        dict lappend by_figure [dict get $block figure] [dict get $block name]
    }
    set rows [dict create]
    foreach row $table {
        set about [dict get $row about]
        if {![dict exists $specs $about]} {
            error "the row '$about' of table.md is not a row of $config_name"
        }
        set block [dict get $specs $about]
        set bench [lindex [split [dict get $block figure] .] 0]
        dict set row name [dict get $block name]
        dict set row figure [dict get $block figure]
        dict set row source [netlist_of $bench]
        dict set row restricted [dict exists $block corners]
        dict set rows [dict get $block name] $row
    }

    # row of a figure, the one at every corner where there are two
    set row_of {figure {
        upvar 1 rows rows by_figure by_figure
        if {![dict exists $by_figure $figure]} {
            error "no row of the configuration has the figure $figure"
        }
        set names [dict get $by_figure $figure]
        set chosen ""
        foreach name $names {
            if {![dict exists $rows $name]} {
                error "the row $name of $figure is not in table.md"
            }
            if {$chosen eq "" || ![dict get $rows $name restricted]} {
                set chosen $name
            }
        }
        return [dict get $rows $chosen]
    }}
    set measured {row {expr {[dict get $row state] ne "not measured"}}}
    set values_at {{values names} {
        set found [dict create]
        foreach value $values {
            if {[dict get $value row] in $names && ![dict exists $found [dict get $value corner]]} {
                dict set found [dict get $value corner] [dict get $value value]
            }
        }
        return $found
    }}

    set corners [lmap block [dict get $config corner] {dict get $block name}]
    if {[llength $corners] == 0} {
        error "$config_name has no \[\[corner\]\]"
    }
    set run_name [relative $run $root]
    if {[string match ../* $run_name]} {
        set run_name [file normalize $run]
    }
    set run_words "the signoff run in `$run_name`"

    # the run's inputs against the checkout
    set commit ""
    catch {set commit [exec git -C $root rev-parse HEAD]}
    set inputs [expr {[dict exists $report inputs] ? [dict get $report inputs] : {}}]
    set changed {}
    dict for {path hash} $inputs {
        set file [file join $root $path]
        if {![file isfile $file] || [sha2::sha256 -hex -file $file] ne $hash} {
            lappend changed $path
        }
    }

    # Plots of an earlier run are removed first, so that a row not measured now leaves none behind.
    foreach plot {model_response model_passband model_wakeup_tt calibration_offsets} {
        file delete [file join $output plots $plot.png]
    }
    set plots [dict create]
    set ripple [apply $row_of model.ripple_db]
    if {[apply $measured $ripple]} {
        set gain_names [dict get $by_figure filter.gain_2k_db]
        set atten_names [dict get $by_figure filter.atten_5k_db]
        set gains [apply $values_at $values $gain_names]
        set attens [apply $values_at $values $atten_names]
        set transistors [apply $measured [apply $row_of filter.gain_2k_db]]
        if {$transistors && ![apply $measured [apply $row_of filter.atten_5k_db]]} {
            set transistors 0
        }
        set data [file join $work response.dat]
        set fd [open $data w]
        foreach corner $corners {
            foreach point [read_columns [file join $spec model $corner response.txt] 2] {
                puts $fd [join $point " "]
            }
            puts $fd "\n"
        }
        foreach corner $corners {
            if {$transistors} {
                foreach found [list $gains $attens] figure {filter.gain_2k_db filter.atten_5k_db} {
                    if {![dict exists $found $corner]} {
                        error "values.csv has no $figure at $corner"
                    }
                }
                set gain [dict get $gains $corner]
                puts $fd "2000 $gain"
                puts $fd "5000 [expr {$gain - [dict get $attens $corner]}]"
            }
            puts $fd "\n"
        }
        close $fd

        set limit [dict get [dict get $specs [dict get $ripple about]] max]
        set plot {}
        set detail {}
        foreach corner $corners k [lsearch -all $corners *] {
            set colour [dict get $colours $corner]
            lappend plot "'$data' index $k with lines lw 1.5 lc rgb '$colour' title '$corner'"
            lappend detail "'$data' index $k with linespoints pt 7 ps 0.4 lw 1.5 lc rgb '$colour' title '$corner'"
            if {$transistors} {
                set index [expr {[llength $corners] + $k}]
                lappend plot "'$data' index $index with points pt 6 ps 1.2 lw 1.5 lc rgb '$colour' notitle"
            }
        }
        set png [file join $output plots model_response.png]
        gnuplot [concat [png $png {inside top right}] [list "set xlabel 'frequency (Hz)'" "set ylabel 'gain (dB)'" \
            {set xrange [0:10000]} {set yrange [-80:5]} "plot [join $plot {, }]"]]
        dict set plots response $png

        # ripple band below the highest passband gain
        set peak -1e9
        foreach corner $corners {
            foreach point [read_columns [file join $spec model $corner response.txt] 2] {
                lassign $point frequency gain
                if {$frequency >= 100 && $frequency <= 3400 && $gain > $peak} {
                    set peak $gain
                }
            }
        }
        set png [file join $output plots model_passband.png]
        gnuplot [concat [png $png {inside bottom center horizontal}] [list "set xlabel 'frequency (Hz)'" "set ylabel 'gain (dB)'" \
            {set xrange [100:3400]} \
            "set arrow from 100,$peak to 3400,$peak nohead dt 2 lc rgb '#606060'" \
            "set arrow from 100,[expr {$peak - $limit}] to 3400,[expr {$peak - $limit}] nohead dt 2 lc rgb '#606060'" \
            "set yrange \[[expr {$peak - $limit - 0.05}]:[expr {$peak + 0.05}]\]" \
            "plot [join $detail {, }]"]]
        dict set plots passband [list $png $peak $limit $transistors]
    }

    set wakeup_cal [apply $row_of model.wakeup_cal_ms]
    if {[apply $measured $wakeup_cal]} {
        set data [file join $work wakeup.dat]
        set fd [open $data w]
        foreach row [read_columns [file join $spec model tt model_wakeup.txt] 3] {
            lassign $row t out code
            puts $fd [format "%.6f %.4f %s" [expr {$t * 1e3}] [expr {$out * 1e3}] $code]
        }
        close $fd
        set png [file join $output plots model_wakeup_tt.png]
        gnuplot [concat [png $png {inside bottom right}] [list "set xlabel 'time after PD falls (ms)'" \
            "set ylabel 'OUT - VCM (mV)'" "set y2label 'CODE'" {set y2range [0:31]} \
            "set y2tics 0,4,31" "set ytics nomirror" \
            "plot '$data' using 1:2 with lines lw 1.5 lc rgb '#1f77b4' title 'OUT - VCM', '$data' using 1:3 axes x1y2 with steps lw 1.5 lc rgb '#d62728' title 'CODE'"]]
        dict set plots wakeup $png
    }

    set trimmed [apply $row_of calibration.offset_trimmed_mv]
    set untrimmed [apply $row_of calibration.offset_untrimmed_mv]
    if {[apply $measured $trimmed] && [apply $measured $untrimmed]} {
        set block [dict get $specs [dict get $trimmed about]]
        set count [number [dict get $block samples] "samples of [dict get $block name]"]
        set sampled [apply $values_at $values [list [dict get $trimmed name]]]
        set data [file join $work calibration.dat]
        set fd [open $data w]
        set plot {}
        set codes {}
        set found_corners {}
        set k 0
        foreach corner $corners {
            if {![dict exists $sampled $corner]} continue
            for {set n 1} {$n <= $count} {incr n} {
                set log [file join $spec calibration ${corner}_sample_$n command.log]
                set sample [calibration_sample $log]
                lappend codes [dict get $sample code]
                puts $fd "[dict get $sample offset_untrimmed_signed_mv] [dict get $sample offset_trimmed_signed_mv]"
            }
            puts $fd "\n"
            lappend found_corners $corner
            lappend plot "'$data' index $k with points pt 7 ps 0.7 lc rgb '[dict get $colours $corner]' title '$corner'"
            incr k
        }
        close $fd
        if {$k == 0} {
            error "values.csv has no [dict get $trimmed name] at any corner"
        }
        set png [file join $output plots calibration_offsets.png]
        gnuplot [concat [png $png {outside right top vertical}] [list "set xlabel 'OUT - VCM before trim (mV)'" \
            "set ylabel 'OUT - VCM after trim (mV)'" "plot [join $plot {, }]"]]
        dict set plots calibration [list $png $count $found_corners [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes]]
    }

    set layout [file join $root doc plots integ5_layout.png]
    if {![file isfile $layout]} {
        error "no file $layout"
    }

    # document
    set figure_words {{row bench} {
        upvar 1 run_words run_words
        if {[dict get $row state] eq "not measured"} {
            return "The row [dict get $row name] is not measured in this run."
        }
        set text "[dict get $row worst] [dict get $row unit] at worst ([dict get $row where])"
        if {[dict get $row least] ne [dict get $row greatest]} {
            append text ", [dict get $row least] to [dict get $row greatest] [dict get $row unit] over the corners"
        }
        if {[dict get $row limit] eq "no limit"} {
            return "In $run_words the $bench gave $text, with no limit."
        }
        return "In $run_words the $bench gave $text, against a limit of [dict get $row limit] [dict get $row unit]."
    }}
    set doc {}
    lappend doc "# mazelin datasheet" ""
    set intro "This document is generated by `scripts/datasheet.tcl` (`make datasheet`) from the\
        signoff run of `$config_name` whose report is `$run_name/report.json`. The run's verdict is\
        [dict get $report verdict]"
    if {[dict get $report verdict] ne "PASS"} {
        append intro ", so this run does not sign the block off"
    }
    append intro ". Every figure, table row and curve below comes from that run."
    if {$commit ne ""} {
        append intro " The checkout was at commit `$commit` when the document was generated."
    }
    if {[dict size $inputs] > 0 && [llength $changed] == 0} {
        append intro " Every input file listed in the report has the same SHA-256 in the checkout."
    } elseif {[dict size $inputs] > 0} {
        append intro " Of the [dict size $inputs] input files listed in the report,\
            [llength $changed] differ from the checkout: [join [lmap path $changed {string cat `$path`}] {, }]."
    } else {
        append intro " The report lists no input files, so the run cannot be compared with the checkout."
    }
    lappend doc $intro ""

    lappend doc "## Description" ""
    lappend doc "mazelin is a fifth-order elliptic switched-capacitor low-pass filter, the voice-band\
        anti-alias filter of an automotive hands-free audio chip. It is a single-ended LDI ladder of\
        five integrators, derived from a doubly terminated prototype, in which the two lossy\
        integrators lose half a unit capacitor to correct the damping error of the LDI transform.\
        The ladder is clocked at 128 kHz and has a 3400 Hz passband. The block has a power-down\
        input, a self-timed wake-up and a 5-bit offset calibration at wake-up, which searches the\
        code of a trim DAC into the first integrator. It runs from one supply of 1.62 to 1.98 V\
        over -40 to 125 C and is designed at transistor level on sky130A." ""
    lappend doc "### Pins" ""
    lappend doc "| pin | direction | description |" "|---|---|---|"
    foreach {pin direction description} {
        VDD supply "supply, 1.62 to 1.98 V, shared by the analog blocks and the logic"
        VSS supply "ground"
        IN "analog in" "signal about mid-rail, driven through 1 kOhm in the testbenches"
        OUT "analog out" "filter output, held while integ5 does not transfer, 5 pF load"
        VCM "analog out" "buffered mid-rail for the next stage, 5 pF load"
        CLK "digital in" "clock, 128 kHz, 50% duty cycle"
        PD "digital in" "power-down and logic reset, active high"
        CAL_EN "digital in" "runs the offset calibration at wake-up when high"
        TRIM_IN\[4:0\] "digital in" "trim code used when CAL_EN is low"
        CODE\[4:0\] "digital out" "trim code in use"
        READY "digital out" "wake-up, and the calibration where enabled, is done"
    } {
        lappend doc "| $pin | $direction | $description |"
    }
    lappend doc ""

    lappend doc "## Electrical characteristics" ""
    lappend doc "The table holds every row of `spec/table.md` of $run_words, at the five corners\
        [join $corners {, }] unless a row names fewer. The worst value is the one closest to its\
        limit, at the corner given. The last column but one says what was simulated. A model row\
        comes from the real-number SystemVerilog model with the block parameters of its corner, a\
        schematic row from the transistor netlists, and a row marked integ5 extracted from a bench\
        that holds integ5 extracted from its layout. Stretch rows are printed and gate nothing." ""
    lappend doc "| row | limit | worst | unit | corner | from | status |" "|---|---|---|---|---|---|---|"
    set open {}
    foreach row $table {
        set row [dict get $rows [dict get [dict get $specs [dict get $row about]] name]]
        set state [dict get $row state]
        set status $state
        if {[dict get $row stretch]} {
            append status ", stretch"
        }
        if {$state ni {met measured}} {
            lappend open $row
        }
        lappend doc "| [dict get $row about] | [dict get $row limit] | [dict get $row worst] |\
            [dict get $row unit] | [dict get $row where] | [dict get $row source] | $status |"
    }
    lappend doc ""
    if {[llength $open] == 0} {
        lappend doc "Every row is met in this run." ""
    } else {
        lappend doc "The rows below are not met or not measured in this run. Those that gate the\
            sign-off are listed with their reasons in `signoff/pending`." ""
        lappend doc "| row | status | reason in signoff/pending |" "|---|---|---|"
        foreach row $open {
            set reason [expr {[dict exists $pending [dict get $row name]] \
                ? [dict get $pending [dict get $row name]] : "not listed"}]
            set status [dict get $row state]
            if {[dict get $row stretch]} {
                append status ", stretch"
            }
            lappend doc "| [dict get $row name] | $status | $reason |"
        }
        lappend doc ""
    }

    lappend doc "## Characteristic curves" ""
    if {[dict exists $plots response]} {
        lappend doc "!\[magnitude response of the model\](plots/model_response.png)" ""
        set caption "Magnitude response of the model at [join $corners {, }], from\
            `spec/model/CORNER/response.txt` of $run_words"
        if {[lindex [dict get $plots passband] 3]} {
            append caption ". The open circles are the transistor filter bench, integ5 extracted,\
                at 2 kHz (gain_2k_db) and 5 kHz (gain_2k_db less atten_5k_db) at each corner, from\
                `spec/values.csv`."
        } else {
            append caption ". The transistor filter rows are not measured in this run, so no\
                transistor points are shown."
        }
        lappend doc "*$caption*" ""
        lassign [dict get $plots passband] png peak limit
        lappend doc "!\[passband of the model\](plots/model_passband.png)" ""
        lappend doc "*Passband of the model from 100 to 3400 Hz at each corner, from the same files\
            of $run_words. The dashed lines are the highest passband gain, [format %.3f $peak] dB,\
            and $limit dB below it, the ripple limit.*" ""
    } else {
        lappend doc "The ripple row of the model is not measured in this run, so the model's\
            magnitude response and passband are not shown." ""
    }
    if {[dict exists $plots wakeup]} {
        lappend doc "!\[wake-up with calibration in the model at tt\](plots/model_wakeup_tt.png)" ""
        lappend doc "*Wake-up with calibration in the model at tt, OUT from VCM and CODE against the\
            time after PD falls, from `spec/model/tt/model_wakeup.txt` of $run_words.*" ""
    } else {
        lappend doc "The wake-up with calibration of the model is not measured in this run, so it\
            is not shown." ""
    }
    if {[dict exists $plots calibration]} {
        lassign [dict get $plots calibration] png count sampled low high
        lappend doc "!\[offsets of the calibration samples\](plots/calibration_offsets.png)" ""
        lappend doc "*Output offset after trim against the offset before trim, $count mismatch\
            samples at each of [join $sampled {, }], from `spec/calibration/CORNER_sample_N/command.log`\
            of $run_words. The codes found range from $low to $high.*" ""
    } else {
        lappend doc "The calibration rows are not measured in this run, so the offsets of the\
            calibration samples are not shown." ""
    }
    lappend doc "!\[layout of integ5\]([relative $layout $output])" ""
    lappend doc "*Layout of integ5, drawn by `layout/integ5.tcl` and plotted by `make layout-plot`.\
        This plot is committed and is not made by the signoff run.*" ""

    lappend doc "## Output timing" ""
    lappend doc "integ5 holds OUT while CLK is low and transfers while CLK is high. A next stage\
        samples OUT while CLK is low. During calibration the comparator samples OUT against VCM as\
        CLK rises, at the end of the held phase." ""
    lappend doc "| CLK | integ5 | OUT |" "|---|---|---|"
    lappend doc "| low | holds | valid, to be sampled by the next stage |"
    lappend doc "| rising | ends the held phase | sampled against VCM by the comparator during calibration |"
    lappend doc "| high | transfers | moving, not to be sampled |" ""

    lappend doc "## Power-down and wake-up" ""
    lappend doc "While PD is high every bias line is held at its off rail, the phases are stopped\
        with both plates of every branch capacitor on VCM, and the integrators are held in reset.\
        The calibration logic is held in reset as well. When PD falls the bias starts and raises\
        BIAS_OK. The clock generator releases the integrators at the first phase boundary after\
        BIAS_OK, synchronised to CLK. Without a clock the integrators stay in reset. The\
        specification allows at most 20 us from the fall of PD until the bias is within 5% of its\
        final value and every integrator is within 10 mV of mid-rail." ""
    lappend doc "| step | event |" "|---|---|"
    lappend doc "| PD high | biases off, phases stopped, branch capacitors on VCM, integrators and logic in reset |"
    lappend doc "| PD falls | bias starts, the mid-rail buffer follows, each OTA tracks VCM in reset |"
    lappend doc "| BIAS_OK rises | the clock generator waits for the next phase boundary of CLK |"
    lappend doc "| first phase boundary after BIAS_OK | integrators released, phases start |"
    lappend doc "| wake-up done | bias within 5%, every integrator within 10 mV of mid-rail |" ""
    lappend doc [apply $figure_words [apply $row_of wakeup.wakeup_us] "wake-up bench (row wakeup, [dict get [apply $row_of wakeup.wakeup_us] source])"]
    set release [apply $row_of clockgen.release_periods]
    set release_low [apply $row_of clockgen.release_low_periods]
    if {[apply $measured $release] && [apply $measured $release_low]} {
        lappend doc "" "The clock generator bench released the integrators\
            [dict get $release least] to [dict get $release greatest] clock periods after BIAS_OK\
            when BIAS_OK rose while CLK was high, and [dict get $release_low least] to\
            [dict get $release_low greatest] periods when it rose while CLK was low (rows\
            [dict get $release name] and [dict get $release_low name], schematic, $run_words)."
    } else {
        lappend doc "" "The release rows of the clock generator are not measured in this run."
    }
    set powerdown [apply $row_of powerdown.idd_pd_ua]
    lappend doc "" [apply $figure_words $powerdown "power-down bench (row [dict get $powerdown name], [dict get $powerdown source])"] ""

    lappend doc "## Calibration" ""
    lappend doc "The calibration logic, `mazelin_cal`, sets CODE. It is held in reset while PD is\
        high or BIAS_OK is low, and leaves reset through a two-flop synchroniser clocked by CLK. On\
        leaving reset it latches CAL_EN and keeps it until the next reset. With CAL_EN high it\
        shorts the input branch to VCM, enables the comparator and searches the code from the MSB,\
        320 clocks a bit. Each bit is decided on the comparator's sample at the end of the held\
        phase. The trial bit is cleared if OUT is above VCM, since code 31 raises OUT, so the search\
        ends at the highest code at which OUT is not above VCM. The input is then reconnected, the\
        comparator disabled, and READY rises 64 clocks later. With CAL_EN low CODE follows TRIM_IN\
        and READY rises one clock after the release." ""
    lappend doc "| state | entered | length | CODE | input and comparator | READY |" "|---|---|---|---|---|---|"
    lappend doc "| reset | PD high or BIAS_OK low | while held, then two clocks | TRIM_IN | input connected, comparator off | low |"
    lappend doc "| start | second rising edge after the release | one clock | TRIM_IN | input connected, comparator off | low |"
    lappend doc "| search | CAL_EN high in start | 5 times 320 clocks | trial code, from 10000 | input on VCM, comparator on | low |"
    lappend doc "| reconnect | after the decision on bit 0 | 64 clocks | result of the search | input connected, comparator off | low |"
    lappend doc "| done | end of reconnect, or CAL_EN low in start | until the next reset | result of the search, or TRIM_IN | input connected, comparator off | high |" ""
    lappend doc "With CAL_EN high READY rises at the 1667th rising edge of CLK after BIAS_OK, about\
        13.0 ms, and with CAL_EN low at the third. READY does not rise without a clock." ""
    lappend doc "| rising edges of CLK after BIAS_OK | step |" "|---|---|"
    lappend doc "| 1 and 2 | two-flop synchroniser |"
    lappend doc "| 3 | start, CAL_EN latched |"
    lappend doc "| 4 to 1603 | five bits of 320 clocks |"
    lappend doc "| 1604 to 1667 | reconnection, 64 clocks, READY at the last |" ""
    lappend doc "Lowering CAL_EN after READY leaves CODE as it is. PD high or BIAS_OK low returns\
        every output of the logic to its reset state at once, and the next wake-up searches again." ""
    lappend doc [apply $figure_words $wakeup_cal "model bench (row [dict get $wakeup_cal name], stretch, wake-up including calibration)"]
    lappend doc "" [apply $figure_words $trimmed "calibration bench (row [dict get $trimmed name], model with mismatch offsets)"]
    lappend doc "" [apply $figure_words $untrimmed "calibration bench (row [dict get $untrimmed name], stretch, the same samples before trim)"]

    set text [join $doc \n]
    write_text [file join $output datasheet.md] $text\n
    puts "wrote [file join $output datasheet.md]"
}

if {[info script] ne $::argv0} {
    return
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/datasheet.tcl RUN_FOLDER \[DOC_FOLDER\]"
    exit 1
}
set output [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $root doc]}]
if {[catch {datasheet::main [file normalize [lindex $argv 0]] [file normalize $output]} message]} {
    puts stderr "datasheet: $message"
    exit 1
}
