mazelin power-down current, PD high with the clock running
.include netlist/mazelin_core.spice

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

vtone source 0 dc {vdd/2}
rsource source in 1k

vclock clock_raw 0 pulse(0 {vdd} 0 5n 5n 3.8962u 7.8125u)
xclock_buffer clock_raw 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2

vpower_down pd_raw 0 0
xpd_inverter pd_raw 0 0 vdd_bench vdd_bench pd sky130_fd_sc_hd__inv_1

vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}
vcal cal_short 0 0
vcomp_en comp_en 0 0
vcomp_strobe comp_strobe 0 0

xcore in out vcm clk pd cal_short trim_low trim_low trim_low trim_low trim_high
+ comp_en comp_strobe comp_out bias_ok vdd 0 mazelin_core

cout out 0 5p
cvcm vcm 0 5p

.options method=gear bypass=1
.save i(vsupply)
.control
tran 0.1u 40u 0 0.1u
meas tran idd_average avg i(vsupply) from=8.0625u to=39.3125u
let idd_pd_ua = -idd_average * 1e6
print idd_pd_ua
.endc
.end
