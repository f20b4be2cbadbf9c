comparator testbench

.param period=7.8125u
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* bias current from a pmos mirror, as from the bias cell
iref bias_ref 0 1u
xref bias_ref bias_ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmirror ibias bias_ref vdd_dut vdd_dut sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* inputs through 1 kohm, steps of -10, +1, -1, +10, -10 mV
vcm cm_source 0 {vdd/2}
rinn cm_source inn 1k
vdiff inp_source cm_source pwl(0 -10m
+ '1*period+0.1u' -10m '1*period+0.11u' 1m
+ '2*period+0.1u' 1m '2*period+0.11u' -1m
+ '3*period+0.1u' -1m '3*period+0.11u' 10m
+ '4*period+0.1u' 10m '4*period+0.11u' -10m)
rinp inp_source inp 1k

* track, strobe and enable through kit buffers
vtrack track_source 0 pulse(0 {vdd} 0.2u 2n 2n 3.6u {period})
rtrack track_source track_in 1k
xtrack track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
vstrobe strobe_source 0 pulse(0 {vdd} 4.3u 2n 2n 1u {period})
rstrobe strobe_source strobe_in 1k
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
ven en_source 0 pwl(0 {vdd} '5*period' {vdd} '5*period+2n' 0)
ren en_source en_in 1k
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xdut inp inn en track strobe out ibias vdd_dut 0 comparator
cout out 0 10f

* Two more comparators decide once, high and low, and are strobed no more, as with CLK
* stopped after a strobe. Each holds its decision as charge until it is read ten periods later.
vhold_plus hold_plus_source cm_source 10m
rhold_plus hold_plus_source hold_plus 1k
vhold_minus hold_minus_source cm_source -10m
rhold_minus hold_minus_source hold_minus 1k
vstrobe_once strobe_once_source 0 pwl(0 0 4.3u 0 4.302u {vdd} 5.3u {vdd} 5.302u 0)
rstrobe_once strobe_once_source strobe_once_in 1k
xstrobe_once strobe_once_in 0 0 vdd vdd strobe_once sky130_fd_sc_hd__buf_2
vhold_en hold_en 0 {vdd}
xhold_high hold_plus inn hold_en track strobe_once out_high ibias_high vdd 0 comparator
xhold_low hold_minus inn hold_en track strobe_once out_low ibias_low vdd 0 comparator
xref_high ibias_high bias_ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xref_low ibias_low bias_ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cout_high out_high 0 10f
cout_low out_low 0 10f

.options method=gear
.save v(vdd) v(out) v(strobe) i(vdut) v(xhold_high.held) v(xhold_low.held) v(out_high) v(out_low)

.control
set num_threads=1
tran 5n 85u
let vdd_level = v(vdd)[0]
let half = 0.5 * vdd_level

* decisions, 0.9 us after each strobe
meas tran out_plus_1mv find v(out) at=13.0125u
meas tran out_minus_1mv find v(out) at=20.825u
meas tran out_plus_10mv find v(out) at=28.6375u
meas tran out_minus_10mv find v(out) at=36.45u
let decides_plus_1mv = out_plus_1mv gt half
let decides_minus_1mv = out_minus_1mv lt half
let decides_plus_10mv = out_plus_10mv gt half
let decides_minus_10mv = out_minus_10mv lt half

* decision time from strobe to out, every step changes out
meas tran delay_1 trig v(strobe) val=$&half rise=1 td=7.8125u targ v(out) val=$&half cross=1 td=11.8125u
meas tran delay_2 trig v(strobe) val=$&half rise=1 td=15.625u targ v(out) val=$&half cross=1 td=19.625u
meas tran delay_3 trig v(strobe) val=$&half rise=1 td=23.4375u targ v(out) val=$&half cross=1 td=27.4375u
meas tran delay_4 trig v(strobe) val=$&half rise=1 td=31.25u targ v(out) val=$&half cross=1 td=35.25u
let decision_ns = 1e9 * max(vecmax(delay_1), max(delay_2, max(delay_3, delay_4)))
let earliest_decision_ns = 1e9 * min(vecmin(delay_1), min(delay_2, min(delay_3, delay_4)))

* supply current with the ibias current, enabled and disabled
meas tran idd_on avg i(vdut) from=7.8125u to=39.0625u
meas tran idd_off avg i(vdut) from=46.875u to=54.6875u
meas tran out_disabled max v(out) from=46.875u to=54.6875u
let idd_enabled_ua = -1e6 * idd_on
let idd_disabled_ua = abs(1e6 * idd_off)
let out_low_disabled = out_disabled lt 0.1 * vdd_level

* held decisions ten periods after the single strobe, against the threshold of the reading gate
meas tran held_high_start find v(xhold_high.held) at=5.2u
meas tran held_low_start find v(xhold_low.held) at=5.2u
meas tran held_high_end find v(xhold_high.held) at=83.325u
meas tran held_low_end find v(xhold_low.held) at=83.325u
meas tran out_high_end find v(out_high) at=83.325u
meas tran out_low_end find v(out_low) at=83.325u
let held_high_margin_v = held_high_end - half
let held_low_margin_v = half - held_low_end
let held_high_droop_mv = 1e3 * (held_high_start - held_high_end)
let held_low_rise_mv = 1e3 * (held_low_end - held_low_start)
let holds_high = out_high_end gt half
let holds_low = out_low_end lt half

print decides_plus_1mv decides_minus_1mv decides_plus_10mv decides_minus_10mv
print decision_ns earliest_decision_ns idd_enabled_ua idd_disabled_ua out_low_disabled
print held_high_margin_v held_low_margin_v held_high_droop_mv held_low_rise_mv holds_high holds_low
.endc

.end
