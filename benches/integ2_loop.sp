integ2 OTA loop gain in both phases, with its real capacitors, on the extracted layout
.include netlist/loads.spice
.include build/xschem/bias.spice

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vhigh hi 0 {vdd}
vlow lo 0 0

* bias from two bias cells, released
xbias_p1 lo ib1p1 ib2p1 ib3p1 ib4p1 ib5p1 spare_vcm_p1 spare_comp_p1 bias_ok_p1 vdd 0 bias
xbias_p2 lo ib1p2 ib2p2 ib3p2 ib4p2 ib5p2 spare_vcm_p2 spare_comp_p2 bias_ok_p2 vdd 0 bias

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

.control
op
ac dec 40 1k 100meg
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
.endc
.end
