# usage: tclsh scripts/datasheet.tcl RUN_FOLDER [DOC_FOLDER]

package require csv
package require json
package require sha256

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval datasheet {
    # The filter deck was run at these CLK duty cycles, in per cent, at ss_cold and ff_hot outside
    # CI, as recorded in doc/design_notes.rst. Every bench of the signoff run drives CLK at 50%.
    variable clock_duty {45 55}

    # Rows of the specification whose figure is listed here are electrical characteristics, in
    # this order. Every other row goes to the verification table. A figure with samples is taken
    # from each sample's log, as its largest magnitude at each corner.
    variable characteristics {
        filter.gain_2k_db {
            parameter "Gain at 2 kHz"
            conditions "tones of 300 mV peak at 2 and 5 kHz together, IN through 1 kOhm, fit of 256 held samples"
            columns {minimum typical maximum}
        }
        filter.atten_5k_db {
            parameter "Attenuation at 5 kHz below the gain at 2 kHz"
            conditions "the same tones and fit"
            columns {minimum typical maximum}
        }
        model.ripple_db {
            parameter "Passband ripple, 100 to 3400 Hz"
            conditions "block parameters of the corner"
            columns {minimum typical maximum}
        }
        calibration.offset_trimmed_mv {
            parameter "Output offset after trim"
            conditions "CAL_EN high, OTA and comparator offsets from mismatch"
            samples offset_trimmed_signed_mv
            columns {typical maximum}
        }
        calibration.offset_untrimmed_mv {
            parameter "Output offset before trim"
            conditions "the same samples before the search"
            samples offset_untrimmed_signed_mv
            columns {typical maximum}
        }
        noise.noise_uvrms {
            parameter "Output noise, rms, 100 to 3400 Hz"
            conditions "estimate from the kT/C of every switched branch and each OTA's .noise counted in band only, without the noise that sampling folds into the band"
            bound "by this estimate"
            columns {minimum typical maximum}
        }
        filter.idd_active_ua {
            parameter "Supply current, active"
            conditions "the tones of the gain row, CLK running"
            columns {minimum typical maximum}
        }
        powerdown.idd_pd_ua {
            parameter "Supply current, power-down"
            conditions "PD high, logic included, the largest of CLK running, stopped high and stopped low"
            columns {typical maximum}
        }
        wakeup.wakeup_us {
            parameter "Wake-up time"
            conditions "from the fall of PD to the bias within 5% and every integrator within 10 mV of mid-rail, after 10 us of power-down, PD released at four phases of CLK a quarter period apart, no mismatch"
            columns {minimum typical maximum}
        }
        model.wakeup_cal_ms {
            parameter "Wake-up time with calibration"
            conditions "CAL_EN high, from the fall of PD to READY"
            columns {minimum typical maximum}
        }
    }
}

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

# three significant figures, never in exponent form
proc datasheet::figure {value} {
    if {$value == 0} {
        return 0
    }
    set places [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format %.${places}f $value]
}

proc datasheet::table_row {cells} {
    set line |
    foreach cell $cells {
        append line [expr {$cell eq "" ? " |" : " $cell |"}]
    }
    return $line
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

# Rows of an included file are the specification's, rows of the configuration itself the design's.
proc datasheet::read_config {path} {
    set blocks {}
    foreach {kind block} [read_toml $path] {
        lappend blocks $kind [dict merge $block {origin design}]
        if {$kind eq "top" && [dict exists $block include]} {
            foreach {kind included} [read_toml [file join $::root [dict get $block include]]] {
                lappend blocks $kind [dict merge $included {origin specification}]
            }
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
    if {[llength [dict get $config corner]] == 0} {
        error "no \[\[corner\]\] in [file tail $path] or its include"
    }
    foreach block [dict get $config corner] {
        foreach key {process vdd temp} {
            if {![dict exists $block $key]} {
                error "corner [dict get $block name] has no $key"
            }
        }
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

proc datasheet::netlist_of {figure} {
    switch $figure {
        filter.gain_error_db {return "model against schematic with every integrator extracted"}
        calibration.comparator_offset_mv {return "schematic"}
    }
    switch [lindex [split $figure .] 0] {
        model - calibration {return "model"}
        filter - wakeup - powerdown - ota - ota_offset - comparator_core - trim_core {
            return "schematic with every integrator extracted"
        }
        bias - bias_trip - vcm_buffer - clockgen - clockgen_run - comparator - trim_dac - noise {
            return "schematic"
        }
        logic {return "RTL in Icarus"}
        flow {return "OpenROAD flow"}
    }
    error "no netlist is known for the figure $figure"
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

proc datasheet::largest_magnitude {numbers} {
    if {[llength $numbers] == 0} {
        error "no value to take the largest magnitude of"
    }
    return [tcl::mathfunc::max {*}[lmap value $numbers {expr {abs($value)}}]]
}

proc datasheet::corners_of {block corners} {
    if {![dict exists $block corners]} {
        return $corners
    }
    return [lmap {whole name} [regexp -all -inline {"([^"]*)"} [dict get $block corners]] {set name}]
}

proc datasheet::corner_words {names corners} {
    if {[lsort $names] eq [lsort $corners]} {
        return "at every corner"
    }
    return "at [join $names {, }] only"
}

# The commit names the run only if every input that git tracks is as the run read it.
proc datasheet::run_commit {root inputs} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "the checkout has no commit to name the run by: $commit"
    }
    set tracked [dict create]
    foreach path [split [exec git -C $root ls-files] \n] {
        dict set tracked $path 1
    }
    set changed {}
    dict for {path hash} $inputs {
        if {![dict exists $tracked $path]} continue
        set file [file join $root $path]
        if {![file isfile $file] || [sha2::sha256 -hex -file $file] ne $hash
                || [exec git -C $root status --porcelain -- $path] ne ""} {
            lappend changed $path
        }
    }
    if {[llength $changed] > 0} {
        error "the run read other versions of [join $changed {, }] than commit $commit holds"
    }
    return $commit
}

proc datasheet::run_date {report_path} {
    return [clock format [file mtime $report_path] -format %Y-%m-%d -gmt 1]
}

# rows of the table with their configuration, classed
proc datasheet::classify {config table} {
    variable characteristics
    set blocks [dict create]
    foreach block [dict get $config spec] {
        set about [expr {[dict exists $block about] ? [dict get $block about] : [dict get $block name]}]
        if {[dict exists $blocks $about]} {
            error "two rows of the configuration read '$about'"
        }
        dict set blocks $about $block
    }
    set rows {}
    set found [dict create]
    foreach row $table {
        set about [dict get $row about]
        if {![dict exists $blocks $about]} {
            error "the row '$about' of table.md is not a row of the configuration"
        }
        set block [dict get $blocks $about]
        set figure [dict get $block figure]
        set class verification
        if {[dict get $block origin] eq "specification" && [dict exists $characteristics $figure]} {
            set class characteristic
        }
        dict set found $about 1
        lappend rows [dict merge $row [dict create name [dict get $block name] figure $figure \
            block $block class $class origin [dict get $block origin] \
            source [netlist_of $figure]]]
    }
    dict for {about block} $blocks {
        if {![dict exists $found $about]} {
            error "the row [dict get $block name] of the configuration is not in table.md"
        }
    }
    return $rows
}

# figure of each characteristic by corner, the largest magnitude of its samples where it has them
proc datasheet::characteristic_figures {rows values samples} {
    variable characteristics
    set figures [dict create]
    dict for {figure characteristic} $characteristics {
        set names [lmap row $rows {
            if {[dict get $row figure] ne $figure || [dict get $row class] ne "characteristic"} continue
            dict get $row name
        }]
        if {[llength $names] == 0} {
            error "no row of the specification has the figure $figure"
        }
        set by_corner [dict create]
        if {[dict exists $characteristic samples]} {
            set key [dict get $characteristic samples]
            if {[dict exists $samples $figure]} {
                dict for {corner list} [dict get $samples $figure] {
                    dict set by_corner $corner [largest_magnitude [lmap sample $list {dict get $sample $key}]]
                }
            }
        } else {
            foreach value $values {
                if {[dict get $value row] in $names && ![dict exists $by_corner [dict get $value corner]]} {
                    dict set by_corner [dict get $value corner] [dict get $value value]
                }
            }
        }
        dict set figures $figure $by_corner
    }
    return $figures
}

# the samples' logs of each characteristic with samples, at the corners that values.csv holds
proc datasheet::read_samples {spec rows values} {
    variable characteristics
    set samples [dict create]
    foreach row $rows {
        set figure [dict get $row figure]
        if {[dict get $row class] ne "characteristic" || [dict exists $samples $figure]
                || ![dict exists $characteristics $figure samples]} continue
        set block [dict get $row block]
        if {![dict exists $block samples]} {
            error "the row [dict get $row name] of $figure names no samples"
        }
        set count [number [dict get $block samples] "samples of [dict get $row name]"]
        set bench [lindex [split $figure .] 0]
        set by_corner [dict create]
        foreach value $values {
            set corner [dict get $value corner]
            if {[dict get $value row] ne [dict get $row name] || [dict exists $by_corner $corner]} continue
            for {set n 1} {$n <= $count} {incr n} {
                dict lappend by_corner $corner \
                    [calibration_sample [file join $spec $bench ${corner}_sample_$n command.log]]
            }
        }
        dict set samples $figure $by_corner
    }
    return $samples
}

proc datasheet::characteristic_lines {rows figures corners} {
    variable characteristics
    set lines [list "| parameter | conditions | minimum | typical | maximum | unit |" "|---|---|---|---|---|---|"]
    dict for {figure characteristic} $characteristics {
        set own [lmap row $rows {
            if {[dict get $row figure] ne $figure || [dict get $row class] ne "characteristic"} continue
            set row
        }]
        set first [lindex $own 0]
        set by_corner [dict get $figures $figure]
        set columns [dict get $characteristic columns]
        set conditions [dict get $characteristic conditions]
        if {[dict exists $characteristic samples]} {
            append conditions ", largest magnitude of [dict get $first block samples] mismatch samples a corner"
        }
        set cells [dict create minimum "" typical "" maximum ""]
        set present [lmap corner $corners {
            if {![dict exists $by_corner $corner]} continue
            set corner
        }]
        if {[llength $present] == 0} {
            append conditions ", not measured in this run"
        } else {
            if {[lsort $present] ne [lsort $corners]} {
                append conditions ", [corner_words $present $corners]"
            }
            if {"tt" in $present} {
                dict set cells typical [figure [dict get $by_corner tt]]
            }
            if {$present ne {tt}} {
                set numbers [lmap corner $present {dict get $by_corner $corner}]
                dict set cells minimum [figure [tcl::mathfunc::min {*}$numbers]]
                dict set cells maximum [figure [tcl::mathfunc::max {*}$numbers]]
            }
        }
        append conditions ", [dict get $first source]"
        foreach column {minimum typical maximum} {
            if {$column ni $columns} {
                dict set cells $column ""
            }
        }
        lappend lines [table_row [list [dict get $characteristic parameter] $conditions \
            [dict get $cells minimum] [dict get $cells typical] [dict get $cells maximum] [dict get $first unit]]]

        # one bound for each limit, at the union of the corners of its rows
        set bounds [dict create]
        foreach row $own {
            set block [dict get $row block]
            if {![dict exists $block min] && ![dict exists $block max]} continue
            set low [expr {[dict exists $block min] ? [dict get $block min] : ""}]
            set high [expr {[dict exists $block max] ? [dict get $block max] : ""}]
            set key [list $low $high [dict get $row state] [dict get $row stretch]]
            dict lappend bounds $key {*}[corners_of $block $corners]
        }
        dict for {key names} $bounds {
            lassign $key low high state stretch
            set names [lmap corner $corners {
                if {$corner ni $names} continue
                set corner
            }]
            set at [corner_words $names $corners]
            switch -- $state {
                met {
                    if {[dict exists $characteristic bound]} {
                        append at " [dict get $characteristic bound]"
                    }
                    set words [expr {$stretch ? "stretch target, met $at, not guaranteed" : "guaranteed bound, met $at"}]
                }
                "not met" {set words "limit of the specification, not met $at in this run"}
                default {set words "limit of the specification, not measured in this run"}
            }
            lappend lines [table_row [list "" $words $low "" $high [dict get $first unit]]]
        }
    }
    return $lines
}

proc datasheet::verification_lines {rows} {
    set lines [list "| check | limit | worst | unit | where | simulated | limit set by | status |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        if {[dict get $row class] ne "verification"} continue
        set worst [dict get $row worst]
        set where [dict get $row where]
        if {[dict get $row limit] eq "no limit" && [dict get $row state] ne "not measured"} {
            set worst "[dict get $row least] to [dict get $row greatest]"
            set where "over the run"
        }
        set status [dict get $row state]
        if {[dict get $row stretch]} {
            append status ", stretch"
        }
        lappend lines [table_row [list [dict get $row about] [dict get $row limit] $worst [dict get $row unit] \
            $where [dict get $row source] [dict get $row origin] $status]]
    }
    return $lines
}

proc datasheet::condition_lines {config} {
    variable clock_duty
    set lines [list "| parameter | minimum | typical | maximum | unit |" "|---|---|---|---|---|"]
    set corners [dict get $config corner]
    foreach {parameter key unit} {"Supply, VDD" vdd V "Temperature" temp C} {
        set numbers {}
        set middle ""
        foreach block $corners {
            lappend numbers [number [dict get $block $key] "$key of [dict get $block name]"]
            if {[dict get $block name] eq "tt"} {
                set middle [dict get $block $key]
            }
        }
        lappend lines [table_row [list $parameter [tcl::mathfunc::min {*}$numbers] $middle \
            [tcl::mathfunc::max {*}$numbers] $unit]]
    }
    lassign $clock_duty low high
    lappend lines "| CLK frequency | | 128 | | kHz |"
    lappend lines "| CLK duty cycle | $low | 50 | $high | % |"
    lappend lines "| Load on OUT and on VCM | | 5 | | pF |"
    return $lines
}

proc datasheet::corner_lines {config} {
    set lines [list "| corner | process | VDD (V) | temperature (C) |" "|---|---|---|---|"]
    foreach block [dict get $config corner] {
        lappend lines [table_row [list [dict get $block name] [dict get $block process] [dict get $block vdd] \
            [dict get $block temp]]]
    }
    return $lines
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

# plots into the work folder, with what their captions need
proc datasheet::plots {spec rows values samples corners} {
    variable work
    global colours
    set plots [dict create]
    set row_of {figure {
        upvar 1 rows rows
        foreach row $rows {
            if {[dict get $row figure] eq $figure && [dict get $row class] eq "characteristic"} {
                return $row
            }
        }
        error "no row of the specification has the figure $figure"
    }}
    set measured {figure {
        upvar 1 rows rows
        set found 0
        foreach row $rows {
            if {[dict get $row figure] eq $figure && [dict get $row class] eq "characteristic"} {
                if {[dict get $row state] eq "not measured"} {return 0}
                set found 1
            }
        }
        return $found
    }}
    set figures [characteristic_figures $rows $values $samples]

    if {[apply $measured model.ripple_db]} {
        set transistors [expr {[apply $measured filter.gain_2k_db] && [apply $measured filter.atten_5k_db]}]
        set gains [dict get $figures filter.gain_2k_db]
        set attens [dict get $figures filter.atten_5k_db]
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

        set limit [dict get [apply $row_of model.ripple_db] block max]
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
        gnuplot [concat [png [file join $work model_response.png] {inside top right}] \
            [list "set xlabel 'frequency (Hz)'" "set ylabel 'gain (dB)'" \
            {set xrange [0:10000]} {set yrange [-80:5]} "plot [join $plot {, }]"]]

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
        gnuplot [concat [png [file join $work model_passband.png] {inside bottom center horizontal}] \
            [list "set xlabel 'frequency (Hz)'" "set ylabel 'gain (dB)'" \
            {set xrange [100:3400]} \
            "set arrow from 100,$peak to 3400,$peak nohead dt 2 lc rgb '#606060'" \
            "set arrow from 100,[expr {$peak - $limit}] to 3400,[expr {$peak - $limit}] nohead dt 2 lc rgb '#606060'" \
            "set yrange \[[expr {$peak - $limit - 0.05}]:[expr {$peak + 0.05}]\]" \
            "plot [join $detail {, }]"]]
        dict set plots response [list $transistors $peak $limit]
    }

    if {[apply $measured model.wakeup_cal_ms]} {
        set data [file join $work wakeup.dat]
        set fd [open $data w]
        foreach row [read_columns [file join $spec model tt model_wakeup.txt] 3] {
            lassign $row t out code
            puts $fd [format "%.6f %.4f %s" [expr {$t * 1e3}] [expr {$out * 1e3}] $code]
        }
        close $fd
        gnuplot [concat [png [file join $work model_wakeup_tt.png] {inside bottom right}] \
            [list "set xlabel 'time after PD falls (ms)'" \
            "set ylabel 'OUT - VCM (mV)'" "set y2label 'CODE'" {set y2range [0:31]} \
            "set y2tics 0,4,31" "set ytics nomirror" \
            "plot '$data' using 1:2 with lines lw 1.5 lc rgb '#1f77b4' title 'OUT - VCM', '$data' using 1:3 axes x1y2 with steps lw 1.5 lc rgb '#d62728' title 'CODE'"]]
        dict set plots wakeup {}
    }

    if {[apply $measured calibration.offset_trimmed_mv] && [dict exists $samples calibration.offset_trimmed_mv]} {
        set data [file join $work calibration.dat]
        set fd [open $data w]
        set plot {}
        set codes {}
        set sampled {}
        set k 0
        foreach corner $corners {
            if {![dict exists $samples calibration.offset_trimmed_mv $corner]} continue
            set list [dict get $samples calibration.offset_trimmed_mv $corner]
            foreach sample $list {
                lappend codes [dict get $sample code]
                puts $fd "[dict get $sample offset_untrimmed_signed_mv] [dict get $sample offset_trimmed_signed_mv]"
            }
            puts $fd "\n"
            lappend sampled $corner
            lappend plot "'$data' index $k with points pt 7 ps 0.7 lc rgb '[dict get $colours $corner]' title '$corner'"
            incr k
        }
        close $fd
        if {$k == 0} {
            error "values.csv has no output offset after trim at any corner"
        }
        gnuplot [concat [png [file join $work calibration_offsets.png] {outside right top vertical}] \
            [list "set xlabel 'OUT - VCM before trim (mV)'" \
            "set ylabel 'OUT - VCM after trim (mV)'" "plot [join $plot {, }]"]]
        dict set plots calibration [list [llength $list] $sampled \
            [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes]]
    }
    return $plots
}

proc datasheet::pins {} {
    variable clock_duty
    lassign $clock_duty low high
    set lines [list "| pin | direction | description |" "|---|---|---|"]
    foreach {pin direction description} [list \
        VDD supply "supply, 1.62 to 1.98 V, shared by the analog blocks and the logic" \
        VSS supply "ground" \
        IN "analog in" "signal about mid-rail" \
        OUT "analog out" "filter output, held while CLK is low" \
        VCM "analog out" "buffered mid-rail for the next stage" \
        CLK "digital in" "clock, 128 kHz, $low% to $high% duty cycle" \
        PD "digital in" "power-down and logic reset, active high" \
        CAL_EN "digital in" "runs the offset calibration at wake-up when high" \
        TRIM_IN\[4:0\] "digital in" "trim code used when CAL_EN is low" \
        CODE\[4:0\] "digital out" "trim code in use" \
        READY "digital out" "wake-up, and the calibration where enabled, is done" \
    ] {
        lappend lines "| $pin | $direction | $description |"
    }
    return $lines
}

proc datasheet::document {config rows figures plots run layout_link areas} {
    variable clock_duty
    set corners [lmap block [dict get $config corner] {dict get $block name}]
    set run_words "the signoff run of `signoff/mazelin.toml` at commit `[dict get $run commit]`,\
        which finished on [dict get $run date] with the verdict [dict get $run verdict]"
    lassign $clock_duty low high

    set doc {}
    lappend doc "# mazelin datasheet" ""
    lappend doc "mazelin is a fifth-order elliptic switched-capacitor low-pass filter, the voice-band\
        anti-alias filter of an automotive hands-free audio chip. It passes 100 to 3400 Hz and\
        attenuates 5 kHz by at least 32 dB, from one supply of 1.62 to 1.98 V over -40 to 125 C. It\
        is a hard macro for sky130A, designed at transistor level, with a power-down input, a\
        self-timed wake-up and a 5-bit offset calibration at wake-up." ""
    lappend doc "The signal path is a single-ended LDI ladder of five integrators, integ1 to integ5,\
        clocked at 128 kHz and derived from a doubly terminated prototype. IN is sampled into\
        integ1 and integ5 drives OUT. integ1 and integ5 are the lossy integrators of the two\
        terminations, and each has half a unit capacitor less integrating capacitance, which\
        corrects the damping error of the LDI transform. The integrators alternate between the\
        two clock phases, so that the half-period delays of the ladder cancel. The blocks around\
        the ladder are listed below." ""
    lappend doc "| block | function |" "|---|---|"
    lappend doc "| bias | beta multiplier with start-up and power-down, biases every OTA, the mid-rail buffer and the comparator, and raises BIAS_OK |"
    lappend doc "| mid-rail buffer | drives VCM, the reference of every switch, the trim DAC, the comparator and the next stage, with 20 pF of decoupling on chip |"
    lappend doc "| clock generator | two non-overlapping phases and their early phases from CLK, the integrators' reset until the first phase boundary after BIAS_OK |"
    lappend doc "| trim DAC | 5-bit capacitive charge into integ1, code 31 raises OUT |"
    lappend doc "| comparator | compares OUT with VCM during calibration |"
    lappend doc "| calibration logic | `mazelin_cal`, searches the trim code at wake-up and drives CODE and READY |" ""
    lappend doc "In use, IN is driven about mid-rail and CLK runs at 128 kHz. The next stage takes its\
        mid-rail from VCM and samples OUT while CLK is low. PD is lowered to wake the macro, with\
        CAL_EN high to calibrate the output offset or low to apply TRIM_IN, and OUT carries the\
        filtered input once READY is high." ""

    lappend doc "## Pins" ""
    lappend doc {*}[pins] ""

    lappend doc "## Operation" ""
    lappend doc "### Power-down and wake-up" ""
    lappend doc "While PD is high every bias line is held at its off rail, the phases are stopped\
        with both plates of every branch capacitor on VCM, and the integrators are held in reset.\
        The calibration logic is held in reset as well. When PD falls the bias starts and raises\
        BIAS_OK. The clock generator releases the integrators at the first phase boundary after\
        BIAS_OK, synchronised to CLK. Without a clock the integrators stay in reset. Wake-up ends\
        when the bias is within 5% of its final value and every integrator is within 10 mV of\
        mid-rail. In the wake-up runs this comes before the release, and OUT follows IN from the\
        release." ""
    lappend doc "| step | event |" "|---|---|"
    lappend doc "| PD high | biases off, phases stopped, branch capacitors on VCM, integrators and logic in reset |"
    lappend doc "| PD falls | bias starts, the mid-rail buffer follows, each OTA tracks VCM in reset |"
    lappend doc "| BIAS_OK rises | the clock generator waits for the next phase boundary of CLK |"
    lappend doc "| wake-up done | bias within 5%, every integrator within 10 mV of mid-rail, still in reset |"
    lappend doc "| first phase boundary after BIAS_OK | integrators released, phases start, OUT follows IN |" ""

    lappend doc "### Calibration" ""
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

    lappend doc "### Output timing" ""
    lappend doc "integ5 holds OUT while CLK is low and transfers while CLK is high, so OUT is valid\
        while CLK is low and a next stage samples it then. During calibration the comparator\
        samples OUT against VCM as CLK rises, at the end of the held phase." ""
    lappend doc "| CLK | integ5 | OUT |" "|---|---|---|"
    lappend doc "| low | holds | valid, to be sampled by the next stage |"
    lappend doc "| rising | ends the held phase | sampled against VCM by the comparator during calibration |"
    lappend doc "| high | transfers | moving, not to be sampled |" ""

    lappend doc "## Operating conditions" ""
    lappend doc {*}[condition_lines $config] ""
    lappend doc "Every bench of the signoff run drives CLK at 50% duty through a kit buffer, IN\
        through 1 kOhm, and OUT and VCM each into 5 pF. The filter deck was also run at $low% and\
        $high% duty at ss_cold and ff_hot outside CI, as recorded in the design notes." ""

    lappend doc "## Electrical characteristics" ""
    lappend doc "The figures come from $run_words. Typical figures are at tt, and minimum and maximum\
        are over the corners below unless the conditions name fewer. Where a limit of the\
        specification bounds a figure, the line under it gives that bound and the corners at\
        which the run met it. A stretch target is printed and gates no sign-off. The conditions\
        end with what was simulated: the real-number model with the block parameters of its\
        corner, the schematic, or the schematic with every integrator extracted from its layout." ""
    lappend doc {*}[corner_lines $config] ""
    lappend doc {*}[characteristic_lines $rows $figures $corners] ""

    lappend doc "## Verification" ""
    lappend doc "The same run checks the blocks, the model against the transistors and the\
        calibration logic against the rows below. A limit set by the specification is one of\
        its rows, and a limit set by the design is a check of `signoff/mazelin.toml` itself. The\
        worst value is the one closest to its limit, at the corner given, and a row with no limit\
        gives its range." ""
    lappend doc {*}[verification_lines $rows] ""
    set open [lmap row $rows {
        if {[dict get $row state] in {met measured}} continue
        set row
    }]
    if {[llength $open] == 0} {
        lappend doc "Every row of both tables is met in this run." ""
    } else {
        lappend doc "The rows below are not met or not measured in this run. Those that gate the\
            sign-off are listed with their reasons in `signoff/pending`." ""
        lappend doc "| row | status | reason in signoff/pending |" "|---|---|---|"
        foreach row $open {
            set reason [expr {[dict exists $run pending [dict get $row name]] \
                ? [dict get $run pending [dict get $row name]] : "not listed"}]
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
        lassign [dict get $plots response] transistors peak limit
        lappend doc "!\[magnitude response of the model\](plots/model_response.png)" ""
        set caption "Magnitude response of the model at [join $corners {, }]"
        if {$transistors} {
            append caption ". The open circles are the filter bench on the schematic with every\
                integrator extracted, at 2 kHz and 5 kHz at each corner."
        } else {
            append caption ". The filter bench is not measured in this run, so no transistor points\
                are shown."
        }
        lappend doc "*$caption*" ""
        lappend doc "!\[passband of the model\](plots/model_passband.png)" ""
        lappend doc "*Passband of the model from 100 to 3400 Hz at each corner. The dashed lines are\
            the highest passband gain, [format %.3f $peak] dB, and $limit dB below it, the ripple\
            limit.*" ""
    } else {
        lappend doc "The ripple of the model is not measured in this run, so the model's magnitude\
            response and passband are not shown." ""
    }
    if {[dict exists $plots wakeup]} {
        lappend doc "!\[wake-up with calibration in the model at tt\](plots/model_wakeup_tt.png)" ""
        lappend doc "*Wake-up with calibration in the model at tt, OUT from VCM and CODE against the\
            time after PD falls.*" ""
    } else {
        lappend doc "The wake-up with calibration of the model is not measured in this run, so it\
            is not shown." ""
    }
    if {[dict exists $plots calibration]} {
        lassign [dict get $plots calibration] count sampled lowest highest
        lappend doc "!\[offsets of the calibration samples\](plots/calibration_offsets.png)" ""
        lappend doc "*Output offset after trim against the offset before trim in the model, $count\
            mismatch samples at each of [join $sampled {, }]. The codes found range from $lowest to\
            $highest.*" ""
    } else {
        lappend doc "The output offset after trim is not measured in this run, so the offsets of the\
            calibration samples are not shown." ""
    }

    lappend doc "## Layout" ""
    lappend doc "Each integrator is drawn by its own script in `layout/`, checked for DRC and LVS and\
        extracted by its own configuration in the same CI run, and every bench above that holds an\
        integrator simulates all five extracted." ""
    lappend doc "| integrator | area | configuration |" "|---|---|---|"
    dict for {cell area} $areas {
        lassign $area value verdict
        lappend doc "| $cell | [format %.0f $value] um2 | `signoff/$cell.toml`, $verdict |"
    }
    lappend doc ""
    lappend doc "!\[layout of the five integrators\]($layout_link)" ""
    lappend doc "*Layout of integ1 to integ5, left to right, drawn by `layout/integ1.tcl` to\
        `layout/integ5.tcl` and plotted by `make layout-plot`.*" ""

    lappend doc "## Source of the figures" ""
    set source "This datasheet is generated by `scripts/datasheet.tcl` (`make datasheet`) from\
        $run_words"
    if {[dict get $run verdict] ne "PASS"} {
        append source ", so the run does not sign the block off"
    }
    append source ". Every figure, table row and curve comes from that run and the runs of the\
        integrators' configurations beside it, except the layout plot, which is committed and not\
        made by the run."
    lappend doc $source
    return [join $doc \n]\n
}

# area and verdict of each integrator from its own configuration's run beside the main one
proc datasheet::integrator_areas {folder} {
    set areas [dict create]
    foreach cell {integ1 integ2 integ3 integ4 integ5} {
        set path [file join $folder $cell report.json]
        if {![file isfile $path]} {
            error "no file $path"
        }
        set report [json::json2dict [read_text $path]]
        if {![dict exists $report figures $cell.area_um2] || ![dict exists $report verdict]} {
            error "$path holds no area or verdict of $cell"
        }
        dict set areas $cell [list [dict get $report figures $cell.area_um2] [dict get $report verdict]]
    }
    return $areas
}

proc datasheet::main {run_folder output} {
    variable work
    global root
    set spec [file join $run_folder spec]
    set report_path [file join $run_folder report.json]
    set report [json::json2dict [read_text $report_path]]
    foreach key {name verdict inputs} {
        if {![dict exists $report $key]} {
            error "$report_path holds no $key"
        }
    }
    set config [read_config [file join $root signoff [dict get $report name].toml]]
    set corners [lmap block [dict get $config corner] {dict get $block name}]
    set table [read_table [file join $spec table.md]]
    set values [read_values [file join $spec values.csv]]
    set rows [classify $config $table]
    set samples [read_samples $spec $rows $values]
    set figures [characteristic_figures $rows $values $samples]
    set run [dict create commit [run_commit $root [dict get $report inputs]] \
        date [run_date $report_path] verdict [dict get $report verdict] \
        pending [read_pending [file join $root signoff pending]]]
    set layout [file join $root doc plots integrators_layout.png]
    if {![file isfile $layout]} {
        error "no file $layout"
    }
    set areas [integrator_areas [file dirname $run_folder]]

    set work [file join $root build datasheet]
    file delete -force $work
    file mkdir $work
    set plots [plots $spec $rows $values $samples $corners]
    set text [document $config $rows $figures $plots $run [relative $layout $output] $areas]

    # Plots of an earlier run are removed, so that a row not measured now leaves none behind.
    file mkdir [file join $output plots]
    foreach plot {model_response model_passband model_wakeup_tt calibration_offsets} {
        file delete [file join $output plots $plot.png]
        if {[file exists [file join $work $plot.png]]} {
            file copy [file join $work $plot.png] [file join $output plots $plot.png]
        }
    }
    write_text [file join $output datasheet.md] $text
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
