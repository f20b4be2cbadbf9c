clockgen alone for 4 ms with the whole-core benches' time steps

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* 128 kHz clock through a kit buffer, as in the filter deck
vclock clock_raw 0 pulse(0 {vdd} 0 5n 5n {0.5 * 7.8125u - 10.05n} 7.8125u)
xclock_buffer clock_raw 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2

* power-down released at 2 us through a kit inverter, bias_ok at 4 us
vpower_down pd_raw 0 pwl(0 0 2u 0 2.005u {vdd})
xpd_inverter pd_raw 0 0 vdd_bench vdd_bench pd sky130_fd_sc_hd__inv_1
vbias_ok bias_ok_source 0 pwl(0 0 4u 0 4.1u {vdd})
rbias_ok bias_ok_source bias_ok 1k

xdut clk pd bias_ok p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb clear clearb rst rstb vdd 0 clockgen
cp1 p1 0 0.3p
cp1b p1b 0 0.3p
cp2 p2 0 0.3p
cp2b p2b 0 0.3p
cp1e p1e 0 0.3p
cp1eb p1eb 0 0.3p
cp2e p2e 0 0.3p
cp2eb p2eb 0 0.3p
cp1v p1v 0 0.3p
cp1vb p1vb 0 0.3p
cp2v p2v 0 0.3p
cp2vb p2vb 0 0.3p
cp1ev p1ev 0 0.3p
cp1evb p1evb 0 0.3p
cp2ev p2ev 0 0.3p
cp2evb p2evb 0 0.3p
cclear clear 0 0.3p
cclearb clearb 0 0.3p
crst rst 0 0.3p
crstb rstb 0 0.3p

.save v(vdd) v(pd_raw) v(xdut.run) v(rst) v(p1) v(p2)
.control
tran 0.2u 4.016m 0 0.2u

* falls of run while PD is not requested
let running = v(xdut.run) gt v(vdd) / 2
let awake = v(pd_raw) gt 0.9 * v(vdd)
let points = length(running)
let falls = (running[0,points-2] - running[1,points-1]) gt 0.5
let run_falls = mean(falls * awake[1,points-1]) * (points - 1)
print run_falls

* released once, and p1 still running in the last period
let rises = (running[1,points-1] - running[0,points-2]) gt 0.5
let run_rises = mean(rises) * (points - 1)
meas tran p1_last max v(p1) from=4.008m to=4.016m
let released_once = (run_rises eq 1) * (p1_last gt 0.9 * v(vdd)[0])
print run_rises released_once
.endc
.end
