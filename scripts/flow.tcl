set root [file normalize [file join [file dirname [info script]] ..]]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set corners {
    slow {lib sky130_fd_sc_hd__ss_100C_1v60.lib rc max}
    fast {lib sky130_fd_sc_hd__ff_n40C_1v95.lib rc min}
}
set ports {
    clk pd bias_ok cal_en trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 comp_out
    trim0 trim1 trim2 trim3 trim4 cal_short comp_en comp_strobe ready
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc number {text pattern what} {
    if {![regexp -- $pattern $text -> value] || ![string is double -strict $value]} {
        fail "no $what found"
    }
    return $value
}

# {cell {pins transistors}} from the kit's SPICE netlists
proc kit_cells {path} {
    set cells {}
    set cell ""
    foreach line [split [string map {"\n+" " "} [slurp $path]] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set cell [lindex $words 1]
                set pins [lrange $words 2 end]
                set transistors 0
            }
            .ends {
                if {$cell ne ""} { dict set cells $cell [list $pins $transistors] }
                set cell ""
            }
            x* - m* {
                if {$cell ne ""} { incr transistors }
            }
        }
    }
    return $cells
}

proc spice_name {name} {
    set name [string map {\\ ""} $name]
    regsub -all {\[(\d+)\]$} $name {\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# timing of one corner in openroad, on the final layout
proc time_corner {work corner} {
    global root kit corners
    set results $work/results/sky130hd/mazelin_cal/base
    set setting [dict get $corners $corner]

    read_liberty $kit/lib/[dict get $setting lib]
    read_db $results/6_final.odb

    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file \
        $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.[dict get $setting rc].calibre
    write_spef $work/mazelin_cal_$corner.spef
    read_spef $work/mazelin_cal_$corner.spef

    set ::clock_tree_built 1
    read_sdc $root/flow/constraint.sdc
    # read again: a load that the SDC sets is timed wrongly until then
    read_spef $work/mazelin_cal_$corner.spef

    set report $work/timing_$corner.rpt
    report_checks -path_delay max -format full_clock_expanded -digits 3 > $report
    report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report
    report_check_types -violators >> $report
    check_setup -verbose >> $report

    set setup [worst_slack -max]
    set hold [worst_slack -min]
    foreach slack [list $setup $hold] {
        if {![string is double -strict $slack] || abs($slack) > 1e6} { fail "$corner corner has no timed path" }
    }
    spill $work/timing_$corner.txt "setup = $setup\nhold = $hold\n"
}

# the placed cells as a SPICE subcircuit
proc write_netlist {work} {
    global kit ports
    set results $work/results/sky130hd/mazelin_cal/base
    read_db $results/6_final.odb
    set block [ord::get_db_block]
    set cells [kit_cells $kit/spice/sky130_fd_sc_hd.spice]
    set supplies {VPWR vdd VPB vdd VGND vss VNB vss}

    set names {}
    foreach bterm [$block getBTerms] {
        set net [$bterm getNet]
        if {[$net getSigType] in {POWER GROUND}} continue
        set port [spice_name [$bterm getName]]
        if {$port ni $ports} { fail "port [$bterm getName] is not in the subcircuit's port list" }
        if {[dict exists $names [$net getName]]} { fail "ports $port and [dict get $names [$net getName]] share a net" }
        dict set names [$net getName] $port
    }
    foreach port $ports {
        if {$port ni [dict values $names]} { fail "the layout has no port $port" }
    }
    foreach net [$block getNets] {
        if {[$net getSigType] in {POWER GROUND} || [dict exists $names [$net getName]]} continue
        set name net_[spice_name [$net getName]]
        if {$name in [dict values $names]} { fail "two nets map to $name" }
        dict set names [$net getName] $name
    }

    set lines {}
    set skipped {}
    foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getInsts]] {
        set master [[$inst getMaster] getName]
        if {![dict exists $cells $master]} { fail "$master has no subcircuit in the kit" }
        lassign [dict get $cells $master] pins transistors
        if {$transistors == 0} {
            dict incr skipped $master
            continue
        }
        set nodes {}
        foreach pin $pins {
            if {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
                continue
            }
            set iterm [$inst findITerm $pin]
            if {$iterm eq "NULL"} { fail "$master has no pin $pin in the layout" }
            set net [$iterm getNet]
            if {$net eq "NULL"} {
                lappend nodes unconnected_[spice_name [$inst getName]]_$pin
            } else {
                lappend nodes [dict get $names [$net getName]]
            }
        }
        lappend lines "x[spice_name [$inst getName]] $nodes $master"
    }

    set text ".subckt mazelin_cal [join $ports] vdd vss\n"
    if {[dict size $skipped]} {
        set counts [lmap {master count} $skipped { string cat "$count $master" }]
        append text "* left out, as the kit's subcircuits hold no transistors: [join $counts {, }]\n"
    }
    append text [join $lines "\n"] "\n.ends mazelin_cal\n"
    spill $work/mazelin_cal.spice $text
}

proc run {} {
    global root corners env argc argv
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work $::env(SIGNOFF_DIR)
    } elseif {$argc == 1} {
        set work [lindex $argv 0]
    } else {
        fail "usage: tclsh scripts/flow.tcl WORK_FOLDER, or SIGNOFF_DIR set"
    }
    set work [file normalize $work]
    file mkdir $work

    # the stock flow, from scratch
    foreach folder {logs objects reports results} { file delete -force $work/$folder }
    file delete $work/mazelin_cal.spice
    set make [list make -C $work -f $::env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=1 finish]
    if {[catch {exec {*}$make > $work/flow.log 2>@1}]} {
        fail "the flow stopped, see $work/flow.log"
    }

    # final count of the detailed router
    set metrics $work/logs/sky130hd/mazelin_cal/base/5_2_route.json
    if {![file exists $metrics]} { fail "no metrics of the detailed router" }
    set violations [number [slurp $metrics] {"detailedroute__route__drc_errors": (\d+)} "final violation count of the detailed router"]

    set env(MAZELIN_FLOW_WORK) $work
    set openroad [list openroad -no_init -no_splash -threads 1 -exit [info script]]
    foreach corner [dict keys $corners] {
        set env(MAZELIN_FLOW_STEP) timing
        set env(MAZELIN_FLOW_CORNER) $corner
        file delete $work/timing_$corner.txt
        if {[catch {exec {*}$openroad > $work/timing_$corner.log 2>@1}] || ![file exists $work/timing_$corner.txt]} {
            fail "timing at the $corner corner failed, see $work/timing_$corner.log"
        }
        set text [slurp $work/timing_$corner.txt]
        dict set slack $corner setup [number $text {setup = (\S+)} "setup slack at the $corner corner"]
        dict set slack $corner hold [number $text {hold = (\S+)} "hold slack at the $corner corner"]
    }

    set env(MAZELIN_FLOW_STEP) netlist
    if {[catch {exec {*}$openroad > $work/netlist.log 2>@1}] || ![file exists $work/mazelin_cal.spice]} {
        fail "the SPICE netlist was not written, see $work/netlist.log"
    }

    foreach corner [dict keys $corners] {
        foreach check {setup hold} {
            puts [format "%s_slack_%s_ns = %.3f" $check $corner [dict get $slack $corner $check]]
        }
    }
    foreach check {setup hold} {
        set worst [tcl::mathfunc::min {*}[lmap corner [dict keys $corners] { dict get $slack $corner $check }]]
        puts [format "%s_slack_ns = %.3f" $check $worst]
    }
    puts "route_violations = $violations"
}

if {[info commands ord::get_db] eq ""} {
    run
} elseif {$::env(MAZELIN_FLOW_STEP) eq "timing"} {
    time_corner $::env(MAZELIN_FLOW_WORK) $::env(MAZELIN_FLOW_CORNER)
} else {
    write_netlist $::env(MAZELIN_FLOW_WORK)
}
