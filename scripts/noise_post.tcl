set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ladder.tcl]

set clock 128000.0
set cu 1.2e-12
set boltzmann 1.380649e-23

set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
if {[catch {
    if {![info exists ::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is not set"
    }
    set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set table [ladder::from_units [ladder::read_netlist [file join $root netlist capacitors.spice]] 8]

    set fd [open [file join $dir run.log]]
    set log [read $fd]
    close $fd
    foreach integrator $ladder::integrators {
        if {![regexp -line "^ota_noise_uv_$integrator = (\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "no OTA noise of integ$integrator in run.log"
        }
        set ota($integrator) [expr {$value * 1e-6}]
    }
} message]} {
    puts stderr "noise_post: $message"
    exit 1
}

# kT/C of each switched branch: a charge of variance 2kTC at every transfer, white up to
# half the clock, shaped by the ladder from its summing node to OUT
set frequencies [ladder::frequencies 100.0 3400.0 67]
set step [expr {3300.0 / 66}]
set ktc 0.0
foreach {name into source sign value} $ladder::branches {
    set capacitance [expr {[dict get $table $name] * $cu}]
    set density [expr {2.0 * $boltzmann * $kelvin * $capacitance / ($clock / 2.0)}]
    foreach f $frequencies {
        set gain [expr {[ladder::injection_gain $table $into $f] / $cu}]
        set ktc [expr {$ktc + $density * $gain * $gain * $step}]
    }
}

# OTA noise in band reaches OUT as its offset does
set amplifiers 0.0
foreach integrator $ladder::integrators {
    set gain [expr {[ladder::injection_gain $table $integrator 1.0] * [ladder::switched_capacitance $table $integrator] + ($integrator == 5)}]
    set amplifiers [expr {$amplifiers + pow($ota($integrator) * $gain, 2)}]
}

puts [format "ktc_noise_uvrms = %.2f" [expr {sqrt($ktc) * 1e6}]]
puts [format "ota_noise_uvrms = %.2f" [expr {sqrt($amplifiers) * 1e6}]]
puts [format "noise_uvrms = %.2f" [expr {sqrt($ktc + $amplifiers) * 1e6}]]
