integ1 OTA loop gain in both phases, with its real capacitors and the trim DAC, on the extracted layout
.include netlist/loads.spice
.include build/xschem/bias.spice
.include build/xschem/trim_dac.spice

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
.endc
.end
