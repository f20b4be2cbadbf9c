mazelin model parameters, settling of each integrator

* The command script puts the corner's header and the cells ahead of this deck.
vsupply vdd 0 {vdd}
vmid vcm 0 {vdd/2}
vhigh high 0 {vdd}
vlow low 0 0
vplus plus 0 {vdd/2 + 0.2}
vminus minus 0 {vdd/2 - 0.2}

* 128 kHz clock through a kit buffer, power-down released at 2 us
vclock clock_raw 0 pulse(0 {vdd} 0 5n 5n 3.8962u 7.8125u)
xclock_buffer clock_raw 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vpower_down pd_raw 0 pwl(0 0 2u 0 2.005u {vdd})
xpd_inverter pd_raw 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

xbias_plus pd ib1p ib2p ib3p ib4p ib5p spare_vcm_p spare_comp_p bias_ok vdd 0 bias
xbias_minus pd ib1m ib2m ib3m ib4m ib5m spare_vcm_m spare_comp_m bias_ok_minus vdd 0 bias
* Bias outputs that feed no block here sink into diodes, as in the core. Left open, one
* mismatch sample of the bias did not start.
xload_spare_vcm_p spare_vcm_p spare_vcm_p 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xload_spare_comp_p spare_comp_p spare_comp_p 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xload_spare_vcm_m spare_vcm_m spare_vcm_m 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xload_spare_comp_m spare_comp_m spare_comp_m 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xclock clk pd bias_ok p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb
+ clear clearb rst rstb vdd 0 clockgen

* Each integrator takes a step of 0.2 V above or below VCM on one branch, the other inputs at
* VCM, and drives the load that it sees in the core while it transfers. The difference of each
* pair cancels the offset and charge injection that both share.
xinteg1p plus vcm vcm out1p sum1p sum1p vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb
+ p2ev p2evb low high rst rstb pd ib1p vdd 0 integ1
xinteg1m minus vcm vcm out1m sum1m sum1m vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb
+ p2ev p2evb low high rst rstb pd ib1m vdd 0 integ1
xload1p out1p vcm load_v1_p1
xload1m out1m vcm load_v1_p1

xinteg2p plus vcm out2p sum2p sum2p vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb
+ p2ev p2evb rst rstb pd ib2p vdd 0 integ2
xinteg2m minus vcm out2m sum2m sum2m vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb
+ p2ev p2evb rst rstb pd ib2m vdd 0 integ2
xload2p out2p vcm load_i2_p2
xload2m out2m vcm load_i2_p2

xinteg3p vcm plus vcm vcm out3p sum3p sum3p vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb
+ p2ev p2evb rst rstb pd ib3p vdd 0 integ3
xinteg3m vcm minus vcm vcm out3m sum3m sum3m vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb
+ p2ev p2evb rst rstb pd ib3m vdd 0 integ3
xload3p out3p vcm load_w3_p1
xload3m out3m vcm load_w3_p1

xinteg4p plus vcm out4p sum4p sum4p vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb
+ p2ev p2evb rst rstb pd ib4p vdd 0 integ4
xinteg4m minus vcm out4m sum4m sum4m vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb
+ p2ev p2evb rst rstb pd ib4m vdd 0 integ4
xload4p out4p vcm load_i4_p2
xload4m out4m vcm load_i4_p2

xinteg5p plus vcm out5p sum5p sum5p vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb
+ p2ev p2evb rst rstb pd ib5p vdd 0 integ5
xinteg5m minus vcm out5m sum5m sum5m vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb
+ p2ev p2evb rst rstb pd ib5m vdd 0 integ5
xload5p out5p vcm load_v5_p1
xload5m out5m vcm load_v5_p1
cnext5p out5p 0 5p
cnext5m out5m 0 5p

.options method=gear
.save v(out1p) v(out1m) v(out2p) v(out2m) v(out3p) v(out3m) v(out4p) v(out4m) v(out5p) v(out5m)
+ v(rst)
.control
set num_threads=1
tran 0.1u 70u 0 0.1u
wrdata settling.txt v(rst) v(out1p) v(out1m) v(out2p) v(out2m) v(out3p) v(out3m) v(out4p) v(out4m) v(out5p) v(out5m)
.endc
.end
