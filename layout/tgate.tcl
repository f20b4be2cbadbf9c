start tgate

set cursor 0.0
set tgate_ends [concat \
    [mos nfet_01v8_lvt 1.5 0.15 1 $cursor 0.0 c a b] \
    [mos pfet_01v8_lvt 4 0.35 1 $cursor 0.0 cb a b]]
set tgate_width $cursor

# The switch's origin goes at x y, on the base of its row. Its gates join the tracks of the
# channel low below the row, and its channels and guard rings those of the channel high above.
proc tgate_at {x y a b c cb low high} {
    global tgate_ends
    instance tgate $x $y
    connect $tgate_ends $low $high $x $y [dict create a $a b $b c $c cb $cb]
}
