integ3 OTA loop gain in both phases, with its real capacitors, on the extracted layout
.include netlist/loads.spice
.include build/xschem/bias.spice

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vhigh hi 0 {vdd}
vlow lo 0 0

* bias from two bias cells, released
xbias_p1 lo ib1p1 ib2p1 ib3p1 ib4p1 ib5p1 spare_vcm_p1 spare_comp_p1 bias_ok_p1 vdd 0 bias
xbias_p2 lo ib1p2 ib2p2 ib3p2 ib4p2 ib5p2 spare_vcm_p2 spare_comp_p2 bias_ok_p2 vdd 0 bias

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

.control
op
ac dec 40 1k 100meg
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
.endc
.end
