# usage: tclsh scripts/schematic.tcl cell ?cell ...?

set root [file dirname [file dirname [file normalize [info script]]]]
set symbol_root [file join $::env(PDK_ROOT) sky130A libs.tech xschem]
set symbol_libraries {sky130_fd_pr sky130_stdcells}
set cell_supplies {VGND vss VNB vss VPB vdd VPWR vdd}

proc fail {message} {
    puts stderr "schematic: $message"
    exit 1
}

proc symbol {kind} {
    global symbol_root symbol_libraries symbols
    if {[info exists symbols($kind)]} {
        return $symbols($kind)
    }
    foreach library $symbol_libraries {
        set path [file join $symbol_root $library $kind.sym]
        if {[file exists $path]} {
            break
        }
    }
    if {![file exists $path]} {
        fail "no symbol $kind in $symbol_libraries"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # pin centres
    set pins {}
    foreach {match x1 y1 x2 y2 attributes} [regexp -all -inline \
            {(?:^|\n)B 5 (\S+) (\S+) (\S+) (\S+) \{([^\}]*)\}} $text] {
        regexp {name=(\S+)} $attributes -> pin
        dict set pins $pin [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }

    # A symbol escapes the quotes of its template one level deeper than an instance does,
    # so map them back before the template is copied.
    set text [string map [list "\\\\\"" \x01 "\\\"" \x01] $text]
    if {![regexp {\ntemplate="([^"]*)"} $text -> template]} {
        fail "symbol $kind has no template"
    }
    set template [string map [list \x01 \"] $template]

    set symbols($kind) [dict create path $library/$kind.sym pins $pins template $template \
        standard_cell [expr {$library eq "sky130_stdcells"}]]
    return $symbols($kind)
}

proc coordinate {value} {
    if {$value == round($value)} {
        return [expr {int(round($value))}]
    }
    return $value
}

proc port {kind net} {
    global ports
    if {$kind ni {ipin opin iopin}} {
        fail "port $net: kind $kind is not ipin, opin or iopin"
    }
    lappend ports $kind $net
}

proc device {kind name x y connections size reason} {
    global devices
    if {[dict exists $devices $name]} {
        fail "device $name appears twice"
    }
    if {$reason eq "" || $reason ne [string tolower $reason]} {
        fail "device $name: the reason must be given in lower case"
    }
    foreach value [list $x $y {*}[dict values $size]] {
        if {![string is double -strict $value]} {
            fail "device $name: $value is not a number"
        }
    }
    dict set devices $name [dict create kind $kind x $x y $y \
        connections $connections size $size reason $reason]
}

proc fill_template {name kind settings} {
    set text [dict get [symbol $kind] template]
    dict for {key value} [dict merge [list name $name] $settings] {
        if {![regsub "(^|\\s)$key=\[^\\s\"\]+" $text "\\1$key=$value" text]} {
            fail "device $name: $kind has no attribute $key"
        }
    }
    return $text
}

proc generate {cell} {
    global root ports devices cell_supplies
    set source [file join $root xschem cells $cell.tcl]
    if {![file exists $source]} {
        fail "no device list $source"
    }

    # read the device list
    set ports {}
    set devices {}
    set reader [interp create -safe]
    interp alias $reader port {} port
    interp alias $reader device {} device
    set channel [open $source]
    set text [read $channel]
    close $channel
    if {[catch {$reader eval $text} message]} {
        fail "$source: $message"
    }
    interp delete $reader
    if {![llength $ports] || ![dict size $devices]} {
        fail "$source lists no ports or no devices"
    }

    # devices and pin labels
    set body {}
    set points {}
    set nets {}
    set label 0
    dict for {name device} $devices {
        dict with device {}
        set symbol [symbol $kind]
        set pins [dict get $symbol pins]
        set supplies {}
        if {[dict get $symbol standard_cell]} {
            set supplies [dict merge $cell_supplies [dict filter $connections key {*}[dict keys $cell_supplies]]]
        }
        dict for {pin net} $connections {
            if {![dict exists $pins $pin] && ![dict exists $supplies $pin]} {
                fail "device $name: $kind has no pin $pin"
            }
        }
        foreach net [dict values $supplies] {
            dict set nets $net 1
        }
        set attributes [fill_template $name $kind [dict merge $size $supplies]]
        lappend body "C {[dict get $symbol path]} $x $y 0 0 {$attributes}"

        set bottom 30
        dict for {pin offset} $pins {
            if {![dict exists $connections $pin]} {
                fail "device $name: pin $pin is not connected"
            }
            set net [dict get $connections $pin]
            lassign $offset dx dy
            set px [coordinate [expr {$x + $dx}]]
            set py [coordinate [expr {$y + $dy}]]
            # xschem joins pins that touch even without a label, so two nets may not share a point.
            if {[dict exists $points "$px $py"] && [dict get $points "$px $py"] ne $net} {
                fail "device $name: nets $net and [dict get $points "$px $py"] meet at $px $py"
            }
            dict set points "$px $py" $net
            dict set nets $net 1
            set flip [expr {$dx < 0 ? 0 : 1}]
            lappend body "C {devices/lab_pin.sym} $px $py 0 $flip {name=l[incr label] sig_type=std_logic lab=$net}"
            set bottom [expr {max($bottom, $dy)}]
        }
        lappend body "T {$reason} [coordinate [expr {$x - 60}]] [coordinate [expr {$y + $bottom + 20}]] 0 0 0.2 0.2 {}"
    }

    # ports in subcircuit order
    set left [expr {[tcl::mathfunc::min {*}[lmap {name device} $devices {dict get $device x}]] - 400}]
    set top [tcl::mathfunc::min {*}[lmap {name device} $devices {dict get $device y}]]
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {generated by scripts/schematic.tcl from xschem/cells/$cell.tcl, do not edit} $left [expr {$top - 100}] 0 0 0.3 0.3 {}"
    set index 0
    foreach {kind net} $ports {
        if {![dict exists $nets $net]} {
            fail "port $net is on no device"
        }
        lappend lines "C {devices/$kind.sym} $left [expr {$top + 40 * $index}] 0 0 {name=p[incr index] lab=$net}"
    }

    # write the schematic
    set channel [open [file join $root xschem $cell.sch] w]
    puts $channel [join [concat $lines $body] \n]
    close $channel
    puts "schematic: $cell"
}

if {![llength $argv]} {
    fail "usage: tclsh scripts/schematic.tcl cell ?cell ...?"
}
foreach cell $argv {
    generate $cell
}
