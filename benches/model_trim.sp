mazelin model parameters, charge of the trim DAC into integ1 at codes 31 and 0

* The command script puts the corner's header and the cells ahead of this deck.
vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* 128 kHz clock through a kit buffer, power-down released at 2 us
vclock clock_raw 0 pulse(0 {vdd} 0 5n 5n 3.8962u 7.8125u)
xclock_buffer clock_raw 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vpower_down pd_raw 0 pwl(0 0 2u 0 2.005u {vdd})
xpd_inverter pd_raw 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

xbias pd ibias1 spare2 spare3 spare4 spare5 ibias_vcm spare_comp bias_ok vdd 0 bias
* Bias outputs that feed no block here sink into diodes, as in the core. Left open, one
* mismatch sample of the bias did not start.
xload_spare2 spare2 spare2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xload_spare3 spare3 spare3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xload_spare4 spare4 spare4 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xload_spare5 spare5 spare5 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xload_spare_comp spare_comp spare_comp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xvcm pd ibias_vcm vcm vtp vtn vdd 0 vcm_buffer
cvcm vcm 0 5p
xclock clk pd bias_ok p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb
+ clear clearb rst rstb vdd 0 clockgen

* Code 31 until 42.975 us, just after CLK falls, then code 0, each bit from a kit buffer as from
* the logic. The input
* is shorted and I2 and W3 stay at VCM, so V1 moves by the trim charge and its own damping.
vcode code_raw 0 pwl(0 {vdd} 42.975u {vdd} 42.98u 0)
xcode_buffer code_raw 0 0 vdd vdd code sky130_fd_sc_hd__buf_2
xinteg1 vcm vcm vcm v1 s1 s1 vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb
+ p2ev p2evb high low rst rstb pd ibias1 vdd 0 integ1
xload1 v1 vcm load_v1_p1
xtrim code code code code code low p1 p2 p1e p1eb p2ev p2evb clear clearb vtp vtn vcm s1 vdd 0 trim_dac

.options method=gear
.save v(v1) v(vcm) v(rst) v(bias_ok) v(vdd)
.control
set num_threads=1
tran 0.1u 70.3u 0 0.1u
wrdata trim.txt v(rst) v(v1) v(vcm) v(bias_ok)
.endc
.end
