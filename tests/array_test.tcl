source [file join $root layout array.tcl]

# every inner unit counted once, each group at its count and centred on the middle unit
proc check_array {groups rows columns counts} {
    set centre_r [expr {$rows / 2}]
    set centre_c [expr {$columns / 2}]
    dict for {place name} $groups {
        lassign [split $place ,] r c
        if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $columns - 1} {
            expect_true "ring unit $place is a dummy" {$name eq "dummy"}
            continue
        }
        dict incr tally $name
        dict lappend rows_of $name [expr {$r - $centre_r}]
        dict lappend columns_of $name [expr {$c - $centre_c}]
    }
    expect_true "every place drawn" {[dict size $groups] == $rows * $columns}
    dict for {name count} $counts {
        expect_true "$name has $count units" {[dict get $tally $name] == $count}
        expect_true "$name centred in rows" {[tcl::mathop::+ {*}[dict get $rows_of $name]] == 0}
        expect_true "$name centred in columns" {[tcl::mathop::+ {*}[dict get $columns_of $name]] == 0}
    }
    expect_true "no other group" {[dict size $tally] == [dict size $counts]}
}

test array-integ1 {
    check_array [centroid integ1_caps 11 13] 11 13 {cint1 51 b1_in 8 b1_v1 8 b1_i2 11 k1_w3 9 dummy 12}
}

test array-integ2 {
    check_array [centroid integ2_caps 11 15] 11 15 {cint2 87 b2_v1 9 b2_w3 8 dummy 13}
}

test array-integ3 {
    check_array [centroid integ3_caps 15 17] 15 17 {cint3 125 b3_i2 14 b3_i4 13 k3_v1 13 k3_v5 20 dummy 10}
}

test array-integ4 {
    check_array [centroid integ4_caps 11 15] 11 15 {cint4 95 b4_w3 14 b4_v5 8}
}

test array-integ5 {
    check_array [centroid integ5_caps 13 15] 13 15 {cint5 57 k5_w3 57 b5_i4 21 b5_v5 8}
}

test array-even-side-refused {
    expect_error "14 by 14 inner units" "*point symmetry needs odd sides" {centroid integ3_caps 16 16}
}

test array-overfull-refused {
    expect_error "9 by 13 inner units for integ5" "integ5_caps has 26 units more*" {centroid integ5_caps 11 15}
}

test array-four-odd-groups-refused {
    expect_error "four odd groups" "*the array centres at most three" {
        centroid odd_caps 7 7 [file join $root tests cases capacitors_four_odd.spice]
    }
}
