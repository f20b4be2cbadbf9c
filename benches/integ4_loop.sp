integ4 OTA loop gain in both phases, with its real capacitors, on the extracted layout
.include netlist/loads.spice
.include build/xschem/bias.spice

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vhigh hi 0 {vdd}
vlow lo 0 0

* bias from two bias cells, released
xbias_p1 lo ib1p1 ib2p1 ib3p1 ib4p1 ib5p1 spare_vcm_p1 spare_comp_p1 bias_ok_p1 vdd 0 bias
xbias_p2 lo ib1p2 ib2p2 ib3p2 ib4p2 ib5p2 spare_vcm_p2 spare_comp_p2 bias_ok_p2 vdd 0 bias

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

.control
op
ac dec 40 1k 100meg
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
.endc
.end
