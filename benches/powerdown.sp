mazelin power-down current, entered from operation, clock running, stopped high and stopped low
.include netlist/mazelin_core.spice
.include build/flow/mazelin_cal.spice

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* a full-scale 2 kHz tone while the filter runs
vtone source 0 dc {vdd/2} sin({vdd/2} 0.6 2000)
rsource source in 1k

* The clock runs until 94.75 us, in a high half, then stays high, and falls once at 137.8 us,
* in what would be a low half, then stays low.
vclock clock_running 0 pulse(0 {vdd} 0 5n 5n 3.8962u 7.8125u)
bclock clock_raw 0 v = time < 94.75u ? v(clock_running) : (time < 137.8u ? {vdd} : 0)
xclock_buffer clock_raw 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2

* released at 2 us, power-down entered at 50 us
vpower_down pd_raw 0 pwl(0 0 2u 0 2.005u {vdd} 50u {vdd} 50.005u 0)
xpd_inverter pd_raw 0 0 vdd_bench vdd_bench pd sky130_fd_sc_hd__inv_1

* the calibration logic's gates on the core's supply, calibration enabled, trim input 10000
vcal_en cal_en 0 {vdd}
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}
xlogic clk pd bias_ok cal_en trim_low trim_low trim_low trim_low trim_high comp_out
+ trim0 trim1 trim2 trim3 trim4 cal_short comp_en comp_strobe ready vdd 0 mazelin_cal

xcore in out vcm clk pd cal_short trim0 trim1 trim2 trim3 trim4
+ comp_en comp_strobe comp_out bias_ok vdd 0 mazelin_core

cout out 0 5p
cvcm vcm 0 5p

.save i(vsupply) v(vdd) v(pd_raw) v(pd) v(xcore.xclock.run)
.control
tran 0.1u 180u 0 0.1u

* idle current in each clock state
meas tran idd_running avg i(vsupply) from=60u to=90u
meas tran idd_stopped_high avg i(vsupply) from=105u to=135u
meas tran idd_stopped_low avg i(vsupply) from=148u to=178u
let idd_running_ua = -idd_running * 1e6
let idd_stopped_high_ua = -idd_stopped_high * 1e6
let idd_stopped_low_ua = -idd_stopped_low * 1e6
let idd_pd_ua = max(max(idd_running_ua, idd_stopped_high_ua), idd_stopped_low_ua)
print idd_running_ua idd_stopped_high_ua idd_stopped_low_ua idd_pd_ua

* falls of run while PD is not requested
let running = v(xcore.xclock.run) gt v(vdd) / 2
let awake = v(pd_raw) gt 0.9 * v(vdd)
let points = length(running)
let falls = (running[0,points-2] - running[1,points-1]) gt 0.5
let run_falls = mean(falls * awake[1,points-1]) * (points - 1)
print run_falls
.endc
.end
