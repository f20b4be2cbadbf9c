integ5 OTA loop gain in both phases, with its real capacitors, on the extracted layout
.include netlist/loads.spice
.include build/xschem/bias.spice

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vhigh hi 0 {vdd}
vlow lo 0 0

* bias from two bias cells, released
xbias_p1 lo ib1p1 ib2p1 ib3p1 ib4p1 ib5p1 spare_vcm_p1 spare_comp_p1 bias_ok_p1 vdd 0 bias
xbias_p2 lo ib1p2 ib2p2 ib3p2 ib4p2 ib5p2 spare_vcm_p2 spare_comp_p2 bias_ok_p2 vdd 0 bias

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
