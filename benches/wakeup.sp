mazelin wake-up from power-down entered during a tone, four times
.include netlist/mazelin_core.spice

* supplies: the core alone on vsupply, test equipment on vbench
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* Each cycle runs a 0.6 V tone at 2 kHz, enters power-down at 40 us with the input back at
* mid-rail, pulls VCM to a rail from 42 to 48 us, and releases PD at 50 us plus a quarter
* period more in each cycle. Only VCM is pulled, so the other nodes keep part of their state
* and each wake-up follows 10 us of power-down, not a long one. A cycle is a whole number of
* periods, so the four releases fall at 0.40, 0.65, 0.90 and 0.15 of a period after CLK rises.
* The states are watched for window_clocks after the integrators leave reset, which comes
* up to 13 us after the release.
.param window_clocks=16
.param period=7.8125u
.param quarter={period / 4}
.param cycle={(window_clocks + 10) * period}
vwindow window 0 {window_clocks}

vgate gate 0 pwl(0 1 40u 1 40.01u 0
+ {cycle} 0 {cycle + 0.01u} 1 {cycle + 40u} 1 {cycle + 40.01u} 0
+ {2 * cycle} 0 {2 * cycle + 0.01u} 1 {2 * cycle + 40u} 1 {2 * cycle + 40.01u} 0
+ {3 * cycle} 0 {3 * cycle + 0.01u} 1 {3 * cycle + 40u} 1 {3 * cycle + 40.01u} 0)
btone source 0 v = {vdd/2} + 0.6 * sin(2 * pi * 2000 * time) * v(gate)
rsource source in 1k

vclock clock_raw 0 pulse(0 {vdd} 0 5n 5n 3.8962u 7.8125u)
xclock_buffer clock_raw 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2

vpower_down pd_raw 0 pwl(0 0 2u 0 2.005u {vdd}
+ 40u {vdd} 40.005u 0 50u 0 50.005u {vdd}
+ {cycle + 40u} {vdd} {cycle + 40.005u} 0 {cycle + 50u + quarter} 0 {cycle + 50.005u + quarter} {vdd}
+ {2 * cycle + 40u} {vdd} {2 * cycle + 40.005u} 0 {2 * cycle + 50u + 2 * quarter} 0 {2 * cycle + 50.005u + 2 * quarter} {vdd}
+ {3 * cycle + 40u} {vdd} {3 * cycle + 40.005u} 0 {3 * cycle + 50u + 3 * quarter} 0 {3 * cycle + 50.005u + 3 * quarter} {vdd})
xpd_inverter pd_raw 0 0 vdd_bench vdd_bench pd sky130_fd_sc_hd__inv_1

* VCM pulled to VSS in cycles 1 and 3 and to VDD in cycles 2 and 4
vpull_low pull_low 0 pwl(0 0 42u 0 42.01u {vdd} 48u {vdd} 48.01u 0
+ {2 * cycle + 42u} 0 {2 * cycle + 42.01u} {vdd} {2 * cycle + 48u} {vdd} {2 * cycle + 48.01u} 0)
vpull_high pull_high_b 0 pwl(0 {vdd} {cycle + 42u} {vdd} {cycle + 42.01u} 0 {cycle + 48u} 0 {cycle + 48.01u} {vdd}
+ {3 * cycle + 42u} {vdd} {3 * cycle + 42.01u} 0 {3 * cycle + 48u} 0 {3 * cycle + 48.01u} {vdd})
xpull_low vcm pull_low 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xpull_high vcm pull_high_b vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=4 l=0.15

vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}
vcal cal_short 0 0
vcomp_en comp_en 0 0
vcomp_strobe comp_strobe 0 0

xcore in out vcm clk pd cal_short trim_low trim_low trim_low trim_low trim_high
+ comp_en comp_strobe comp_out bias_ok vdd 0 mazelin_core

cout out 0 5p
cvcm vcm 0 5p

* forced-on reference of the bias at the same corner
vreference_pd reference_pd 0 0
xreference reference_pd ref1 ref2 ref3 ref4 ref5 ref6 ref7 reference_ok vdd_bench 0 bias
.nodeset v(xreference.pgate)={vdd-0.75} v(xreference.ngate)=0.5 v(xreference.source)=0.07 v(xreference.start)=0
xload1 ref1 ref1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xload2 ref2 ref2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xload3 ref3 ref3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xload4 ref4 ref4 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xload5 ref5 ref5 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xload6 ref6 ref6 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xload7 ref7 ref7 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3

.save v(vdd) v(pd_raw) v(pd) v(xcore.xclock.run) v(xcore.rst) v(xcore.xbias.source) v(xreference.source)
+ v(xcore.v1) v(xcore.i2) v(xcore.w3) v(xcore.i4) v(out) v(vcm) v(window)
.tran 0.1u {4 * cycle} 0 0.5u
.control
run
wrdata wakeup.txt v(pd) v(xcore.rst) v(xcore.xbias.source) v(xreference.source) v(xcore.v1) v(xcore.i2) v(xcore.w3) v(xcore.i4) v(out) v(vcm) v(window)

* falls of run while PD is not requested
let running = v(xcore.xclock.run) gt v(vdd) / 2
let awake = v(pd_raw) gt 0.9 * v(vdd)
let points = length(running)
let falls = (running[0,points-2] - running[1,points-1]) gt 0.5
let run_falls = mean(falls * awake[1,points-1]) * (points - 1)
print run_falls
.endc
.end
