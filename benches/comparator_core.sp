mazelin comparator threshold in the switching core, OUT ramped through VCM and back
.include netlist/mazelin_core.spice

* supplies: the core alone on vsupply, test equipment on vbench
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* IN held 12 mV below VCM, then up to 9.8 mV above it and back down, 0.43 mV a clock either
* way, through 1 kOhm. OUT follows the ramp about 140 us late and crosses VCM once each way.
* The ramp rides on VCM, so that the mid-rail buffer's own offset does not move the crossings.
evcm ramp_base 0 vcm 0 1
vramp source ramp_base pwl(0 -12m 40u -12m 440u 9.8m 900u -15.27m)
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
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}
vcal cal_short 0 0
vcomp_en comp_en 0 {vdd}

xcore in out vcm clk pd cal_short trim_low trim_low trim_low trim_low trim_high
+ comp_en comp_strobe comp_out bias_ok vdd 0 mazelin_core

* next stage
cout out 0 5p
cvcm vcm 0 5p

.options method=gear
.save v(out) v(vcm) v(xcore.p2e) v(comp_out) v(xcore.xclock.run) v(vdd)
.control
set num_threads=1
tran 0.2u 900u 0 0.2u

* falls of run after its first rise, counted on every time point
let half = 0.5 * v(vdd)[0]
let run_high = v(xcore.xclock.run) gt half
let points = length(run_high)
let run_steps = run_high[1,points-1] - run_high[0,points-2]
let run_fall_steps = run_steps lt -0.5
let run_falls = mean(run_fall_steps) * length(run_fall_steps)
print run_falls

let difference = v(out) - v(vcm)
wrdata threshold.txt difference v(xcore.p2e) v(comp_out)
.endc
.end
