mazelin trim direction and comparator sign in the switching core, input shorted
.include netlist/mazelin_core.spice

* supplies: the core alone on vsupply, test equipment on vbench
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* IN at mid-rail through 1 kOhm, and the input branch on VCM while CAL_SHORT is high
vsource source 0 {0.5*vdd}
rsource source in 1k

* 128 kHz clock through a kit buffer, high in the first half of each period
vclock clock_raw 0 pulse(0 {vdd} 0 5n 5n 3.8962u 7.8125u)
xclock_buffer clock_raw 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2

* power-down released at 2 us, through a kit inverter
vpower_down pd_raw 0 pwl(0 0 2u 0 2.005u {vdd})
xpd_inverter pd_raw 0 0 vdd_bench vdd_bench pd sky130_fd_sc_hd__inv_1

* The logic's outputs come from sources. The strobe rises 1 ns after each CLK rise, as from a
* flip-flop, and the comparator fires once p2e has opened its input switches.
vstrobe strobe_raw 0 pulse(0 {vdd} 1n 5n 5n 3.8962u 7.8125u)
xstrobe_buffer strobe_raw 0 0 vdd_bench vdd_bench comp_strobe sky130_fd_sc_hd__buf_2

* Code 31 until 109 us, then code 0, each bit changing 1 ns after a CLK rise. Code 0 is held
* until OUT is well below VCM, so that decisions of both signs are seen.
vcode code_raw 0 pwl(0 {vdd} 109.376u {vdd} 109.381u 0)
xcode_buffer code_raw 0 0 vdd_bench vdd_bench code sky130_fd_sc_hd__buf_2
vcal cal_short 0 {vdd}
vcomp_en comp_en 0 {vdd}

xcore in out vcm clk pd cal_short code code code code code
+ comp_en comp_strobe comp_out bias_ok vdd 0 mazelin_core

* next stage
cout out 0 5p
cvcm vcm 0 5p

.options method=gear
.save v(out) v(vcm) v(xcore.p2e) v(comp_out) v(xcore.xclock.run) v(vdd)
.control
set num_threads=1
tran 0.2u 312.5u 0 0.2u

* falls of run after its first rise, counted on every time point
let half = 0.5 * v(vdd)[0]
let run_high = v(xcore.xclock.run) gt half
let points = length(run_high)
let run_steps = run_high[1,points-1] - run_high[0,points-2]
let run_fall_steps = run_steps lt -0.5
let run_falls = mean(run_fall_steps) * length(run_fall_steps)
print run_falls

let difference = v(out) - v(vcm)
wrdata trim.txt difference v(xcore.p2e) v(comp_out)

* direction of OUT over the last two clocks of each code
meas tran out_code31_before find difference at=93.75u
meas tran out_code31_end find difference at=109.375u
meas tran out_code0_before find difference at=296.875u
meas tran out_code0_end find difference at=312.5u
let rise_code31_mv = 1e3 * (out_code31_end - out_code31_before)
let fall_code0_mv = 1e3 * (out_code0_before - out_code0_end)
print rise_code31_mv fall_code0_mv
.endc
.end
