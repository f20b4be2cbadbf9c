* mazelin analog core: ladder wiring and every analog block
.include netlist/capacitors.spice
.include netlist/integ1.spice
.include netlist/integ2.spice
.include netlist/integ3.spice
.include netlist/integ4.spice
.include netlist/integ5.spice

.subckt mazelin_core in out vcm clk pd cal_short trim0 trim1 trim2 trim3 trim4
+ comp_en comp_strobe comp_out bias_ok vdd vss
xbias pd ibias1 ibias2 ibias3 ibias4 ibias5 ibias_vcm ibias_comp bias_ok vdd vss bias
xclock clk pd bias_ok p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb
+ clear clearb rst rstb vdd vss clockgen

* each summing node joins its OTA's input
xladder in out vcm pd cal_short trim0 trim1 trim2 trim3 trim4 comp_en comp_strobe comp_out
+ ibias1 ibias2 ibias3 ibias4 ibias5 ibias_vcm ibias_comp
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb clear clearb rst rstb
+ s1 s1 s2 s2 s3 s3 s4 s4 s5 s5 v1 i2 w3 i4 vdd vss mazelin_ladder
.ends mazelin_core

* The ladder with the mid-rail buffer, the trim DAC and the comparator, everything that the
* phase lines clock. Each summing node and its OTA's input are separate ports so that a bench
* can break any loop.
.subckt mazelin_ladder in out vcm pd cal_short trim0 trim1 trim2 trim3 trim4 comp_en comp_strobe
+ comp_out ibias1 ibias2 ibias3 ibias4 ibias5 ibias_vcm ibias_comp
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb clear clearb rst rstb
+ sum1 inn1 sum2 inn2 sum3 inn3 sum4 inn4 sum5 inn5 v1 i2 w3 i4 vdd vss
xvcm pd ibias_vcm vcm vtp vtn vdd vss vcm_buffer

* ladder, states V1 I2 W3 I4 V5 with W3 = -V3
xinteg1 in i2 w3 v1 sum1 inn1 vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb
+ cal_short cal_shortb rst rstb pd ibias1 vdd vss integ1
xinteg2 v1 w3 i2 sum2 inn2 vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb
+ rst rstb pd ibias2 vdd vss integ2
xinteg3 i2 i4 v1 out w3 sum3 inn3 vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb
+ rst rstb pd ibias3 vdd vss integ3
xinteg4 w3 out i4 sum4 inn4 vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb
+ rst rstb pd ibias4 vdd vss integ4
xinteg5 i4 w3 out sum5 inn5 vcm p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb
+ rst rstb pd ibias5 vdd vss integ5

* offset trim into the first summing node
xtrim trim0 trim1 trim2 trim3 trim4 cal_short p1 p2 p1e p1eb p2ev p2evb clear clearb vtp vtn vcm sum1 vdd vss trim_dac
xshort_inverter cal_short vss vss vdd vdd cal_shortb sky130_fd_sc_hd__inv_1

* OUT is sampled against VCM while p2e holds it
xcomparator out vcm comp_en p2e comp_strobe comp_out ibias_comp vdd vss comparator

* estimated wire loads of the phase lines and shared nets
cwire_p1 p1 vss 60f
cwire_p1b p1b vss 60f
cwire_p2 p2 vss 60f
cwire_p2b p2b vss 60f
cwire_p1e p1e vss 40f
cwire_p1eb p1eb vss 40f
cwire_p2e p2e vss 40f
cwire_p2eb p2eb vss 40f
cwire_p1v p1v vss 60f
cwire_p1vb p1vb vss 60f
cwire_p2v p2v vss 60f
cwire_p2vb p2vb vss 60f
cwire_p1ev p1ev vss 40f
cwire_p1evb p1evb vss 40f
cwire_p2ev p2ev vss 40f
cwire_p2evb p2evb vss 40f
cwire_vcm vcm vss 100f
cwire_v1 v1 vss 40f
cwire_i2 i2 vss 40f
cwire_w3 w3 vss 60f
cwire_i4 i4 vss 40f
.ends mazelin_ladder
