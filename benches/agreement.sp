mazelin agreement, a 2 kHz tone through the whole core for 192 clocks

* The command script puts the corner's header and the cells ahead of this deck, and runs the
* model on the same tone from the same release.
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* 300 mV peak about mid-rail, through 1 kOhm
vtone source 0 dc {vdd/2} sin({vdd/2} 0.3 2000)
rsource source in 1k

* 128 kHz clock through a kit buffer, high in the first half of each period
vclock clock_raw 0 pulse(0 {vdd} 0 5n 5n 3.8962u 7.8125u)
xclock_buffer clock_raw 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2

* power-down released at 2 us, through a kit inverter
vpower_down pd_raw 0 pwl(0 0 2u 0 2.005u {vdd})
xpd_inverter pd_raw 0 0 vdd_bench vdd_bench pd sky130_fd_sc_hd__inv_1

* no logic switches here, so its outputs come from sources: trim code 16, no short, comparator off
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}
vcal cal_short 0 0
vcomp_en comp_en 0 0
vcomp_strobe comp_strobe 0 0

xcore in out vcm clk pd cal_short trim_low trim_low trim_low trim_low trim_high
+ comp_en comp_strobe comp_out bias_ok vdd 0 mazelin_core

* next stage
cout out 0 5p
cvcm vcm 0 5p

.save v(out) v(source) v(vcm) v(xcore.rst) v(vdd) v(pd_raw) v(xcore.xclock.run)
.control
set num_threads=1
tran 0.2u 1.516m 0 0.2u
wrdata agreement.txt v(xcore.rst) v(out) v(source)

* falls of run while PD is not requested
let running = v(xcore.xclock.run) gt v(vdd) / 2
let awake = v(pd_raw) gt 0.9 * v(vdd)
let points = length(running)
let falls = (running[0,points-2] - running[1,points-1]) gt 0.5
let run_falls = mean(falls * awake[1,points-1]) * (points - 1)
print run_falls
.endc
.end
