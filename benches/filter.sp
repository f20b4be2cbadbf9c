mazelin filter, two tones at 2 and 5 kHz through the whole core
.include netlist/mazelin_core.spice

* supplies: the core alone on vsupply, test equipment on vbench
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* two tones of 300 mV peak about mid-rail, through 1 kOhm unless a run sets another
.param source_resistance=1k
vtone2k tone 0 dc {vdd/2} sin({vdd/2} 0.3 2000)
vtone5k source tone dc 0 sin(0 0.3 5000)
rsource source in {source_resistance}

* 128 kHz clock through a kit buffer, high for the duty cycle at the start of each period
.param duty=0.5
vclock clock_raw 0 pulse(0 {vdd} 0 5n 5n {duty * 7.8125u - 10.05n} 7.8125u)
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

.save v(out) v(source) i(vsupply) v(bias_ok) v(vdd) v(pd_raw) v(pd) v(xcore.xclock.run) v(xcore.rst)
.control
tran 0.2u 4.016m 0 0.2u
meas tran idd_average avg i(vsupply) from=2.016m to=4.016m
let idd_active_ua = -idd_average * 1e6
print idd_active_ua

* Two time points can lie closer than the default six digits, so write sixteen.
set numdgt=15
wrdata out.txt v(out)
wrdata source.txt v(source)
wrdata rst.txt v(xcore.rst)

* falls of run while PD is not requested
let running = v(xcore.xclock.run) gt v(vdd) / 2
let awake = v(pd_raw) gt 0.9 * v(vdd)
let points = length(running)
let falls = (running[0,points-2] - running[1,points-1]) gt 0.5
let run_falls = mean(falls * awake[1,points-1]) * (points - 1)
print run_falls
.endc
.end
