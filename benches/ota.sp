mazelin OTA loop gain in each integrator, in both phases, with its real capacitors
.include netlist/capacitors.spice
.include netlist/loads.spice
.include netlist/integ1.spice
.include netlist/integ2.spice
.include netlist/integ3.spice
.include netlist/integ4.spice
.include netlist/integ5.spice

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vhigh hi 0 {vdd}
vlow lo 0 0

* bias from two bias cells, released
xbias_p1 lo ib1p1 ib2p1 ib3p1 ib4p1 ib5p1 spare_vcm_p1 spare_comp_p1 bias_ok_p1 vdd 0 bias
xbias_p2 lo ib1p2 ib2p2 ib3p2 ib4p2 ib5p2 spare_vcm_p2 spare_comp_p2 bias_ok_p2 vdd 0 bias

* integ1 held in p1, loop broken between its summing node and the OTA
xinteg1p1 mid mid mid out1p1 sum1p1 inn1p1 mid hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo hi lo hi lo ib1p1 vdd 0 integ1
vprobe1p1 inn1p1 sum1p1 dc 0 ac 1
rdc1p1 out1p1 sum1p1 1g
xload1p1 out1p1 mid load_v1_p1
xtrim1p1 lo lo lo lo hi lo hi lo hi lo lo hi lo hi mid mid mid sum1p1 vdd 0 trim_dac

* integ1 held in p2, loop broken between its summing node and the OTA
xinteg1p2 mid mid mid out1p2 sum1p2 inn1p2 mid lo hi hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo hi lo ib1p2 vdd 0 integ1
vprobe1p2 inn1p2 sum1p2 dc 0 ac 1
rdc1p2 out1p2 sum1p2 1g
xload1p2 out1p2 mid load_v1_p2
xtrim1p2 lo lo lo lo hi lo lo hi lo hi hi lo lo hi mid mid mid sum1p2 vdd 0 trim_dac

* integ2 held in p1, loop broken between its summing node and the OTA
xinteg2p1 mid mid out2p1 sum2p1 inn2p1 mid hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo hi lo ib2p1 vdd 0 integ2
vprobe2p1 inn2p1 sum2p1 dc 0 ac 1
rdc2p1 out2p1 sum2p1 1g
xload2p1 out2p1 mid load_i2_p1

* integ2 held in p2, loop broken between its summing node and the OTA
xinteg2p2 mid mid out2p2 sum2p2 inn2p2 mid lo hi hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo ib2p2 vdd 0 integ2
vprobe2p2 inn2p2 sum2p2 dc 0 ac 1
rdc2p2 out2p2 sum2p2 1g
xload2p2 out2p2 mid load_i2_p2

* integ3 held in p1, loop broken between its summing node and the OTA
xinteg3p1 mid mid mid mid out3p1 sum3p1 inn3p1 mid hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo hi lo ib3p1 vdd 0 integ3
vprobe3p1 inn3p1 sum3p1 dc 0 ac 1
rdc3p1 out3p1 sum3p1 1g
xload3p1 out3p1 mid load_w3_p1

* integ3 held in p2, loop broken between its summing node and the OTA
xinteg3p2 mid mid mid mid out3p2 sum3p2 inn3p2 mid lo hi hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo ib3p2 vdd 0 integ3
vprobe3p2 inn3p2 sum3p2 dc 0 ac 1
rdc3p2 out3p2 sum3p2 1g
xload3p2 out3p2 mid load_w3_p2

* integ4 held in p1, loop broken between its summing node and the OTA
xinteg4p1 mid mid out4p1 sum4p1 inn4p1 mid hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo hi lo ib4p1 vdd 0 integ4
vprobe4p1 inn4p1 sum4p1 dc 0 ac 1
rdc4p1 out4p1 sum4p1 1g
xload4p1 out4p1 mid load_i4_p1

* integ4 held in p2, loop broken between its summing node and the OTA
xinteg4p2 mid mid out4p2 sum4p2 inn4p2 mid lo hi hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo ib4p2 vdd 0 integ4
vprobe4p2 inn4p2 sum4p2 dc 0 ac 1
rdc4p2 out4p2 sum4p2 1g
xload4p2 out4p2 mid load_i4_p2

* integ5 held in p1, loop broken between its summing node and the OTA
xinteg5p1 mid mid out5p1 sum5p1 inn5p1 mid hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo hi lo ib5p1 vdd 0 integ5
vprobe5p1 inn5p1 sum5p1 dc 0 ac 1
rdc5p1 out5p1 sum5p1 1g
xload5p1 out5p1 mid load_v5_p1
cnext5p1 out5p1 0 5p

* integ5 held in p2, loop broken between its summing node and the OTA
xinteg5p2 mid mid out5p2 sum5p2 inn5p2 mid lo hi hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo ib5p2 vdd 0 integ5
vprobe5p2 inn5p2 sum5p2 dc 0 ac 1
rdc5p2 out5p2 sum5p2 1g
xload5p2 out5p2 mid load_v5_p2
cnext5p2 out5p2 0 5p

.control
op
ac dec 40 1k 100meg
let loop1p1 = -v(sum1p1) / v(inn1p1)
let gain1p1 = db(loop1p1)
let phase1p1 = 180 / pi * cph(loop1p1)
meas ac crossing1p1 when gain1p1 = 0
meas ac lag1p1 find phase1p1 when gain1p1 = 0
let phase_margin_deg = 180 + lag1p1
echo integ1 p1:
print phase_margin_deg
let loop1p2 = -v(sum1p2) / v(inn1p2)
let gain1p2 = db(loop1p2)
let phase1p2 = 180 / pi * cph(loop1p2)
meas ac crossing1p2 when gain1p2 = 0
meas ac lag1p2 find phase1p2 when gain1p2 = 0
let phase_margin_deg = 180 + lag1p2
echo integ1 p2:
print phase_margin_deg
let loop2p1 = -v(sum2p1) / v(inn2p1)
let gain2p1 = db(loop2p1)
let phase2p1 = 180 / pi * cph(loop2p1)
meas ac crossing2p1 when gain2p1 = 0
meas ac lag2p1 find phase2p1 when gain2p1 = 0
let phase_margin_deg = 180 + lag2p1
echo integ2 p1:
print phase_margin_deg
let loop2p2 = -v(sum2p2) / v(inn2p2)
let gain2p2 = db(loop2p2)
let phase2p2 = 180 / pi * cph(loop2p2)
meas ac crossing2p2 when gain2p2 = 0
meas ac lag2p2 find phase2p2 when gain2p2 = 0
let phase_margin_deg = 180 + lag2p2
echo integ2 p2:
print phase_margin_deg
let loop3p1 = -v(sum3p1) / v(inn3p1)
let gain3p1 = db(loop3p1)
let phase3p1 = 180 / pi * cph(loop3p1)
meas ac crossing3p1 when gain3p1 = 0
meas ac lag3p1 find phase3p1 when gain3p1 = 0
let phase_margin_deg = 180 + lag3p1
echo integ3 p1:
print phase_margin_deg
let loop3p2 = -v(sum3p2) / v(inn3p2)
let gain3p2 = db(loop3p2)
let phase3p2 = 180 / pi * cph(loop3p2)
meas ac crossing3p2 when gain3p2 = 0
meas ac lag3p2 find phase3p2 when gain3p2 = 0
let phase_margin_deg = 180 + lag3p2
echo integ3 p2:
print phase_margin_deg
let loop4p1 = -v(sum4p1) / v(inn4p1)
let gain4p1 = db(loop4p1)
let phase4p1 = 180 / pi * cph(loop4p1)
meas ac crossing4p1 when gain4p1 = 0
meas ac lag4p1 find phase4p1 when gain4p1 = 0
let phase_margin_deg = 180 + lag4p1
echo integ4 p1:
print phase_margin_deg
let loop4p2 = -v(sum4p2) / v(inn4p2)
let gain4p2 = db(loop4p2)
let phase4p2 = 180 / pi * cph(loop4p2)
meas ac crossing4p2 when gain4p2 = 0
meas ac lag4p2 find phase4p2 when gain4p2 = 0
let phase_margin_deg = 180 + lag4p2
echo integ4 p2:
print phase_margin_deg
let loop5p1 = -v(sum5p1) / v(inn5p1)
let gain5p1 = db(loop5p1)
let phase5p1 = 180 / pi * cph(loop5p1)
meas ac crossing5p1 when gain5p1 = 0
meas ac lag5p1 find phase5p1 when gain5p1 = 0
let phase_margin_deg = 180 + lag5p1
echo integ5 p1:
print phase_margin_deg
let loop5p2 = -v(sum5p2) / v(inn5p2)
let gain5p2 = db(loop5p2)
let phase5p2 = 180 / pi * cph(loop5p2)
meas ac crossing5p2 when gain5p2 = 0
meas ac lag5p2 find phase5p2 when gain5p2 = 0
let phase_margin_deg = 180 + lag5p2
echo integ5 p2:
print phase_margin_deg
.endc
.end
