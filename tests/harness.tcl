namespace eval harness {
    variable results {}
}

proc test {name body} {
    if {[catch {uplevel 1 $body} message]} {
        lappend harness::results $name fail $message
    } else {
        lappend harness::results $name pass ""
    }
}

proc expect_near {label value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$label is $value, expected $expected within $tolerance"
    }
}

proc expect_true {label condition} {
    if {![uplevel 1 [list expr $condition]]} {
        error "$label does not hold: $condition"
    }
}

proc expect_error {label pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "$label raised no error"
    }
    if {![string match $pattern $message]} {
        error "$label raised '$message', expected '$pattern'"
    }
}
