mazelin model parameters, open-loop DC gain of each OTA

* The command script puts the corner's header and the cells ahead of this deck.
vsupply vdd 0 {vdd}
vmid vcm 0 {vdd/2}
vhigh high 0 {vdd}
vlow low 0 0

* Each OTA alone is closed at DC through 1 GH and driven at 1 Hz through 1 F, so v(out)/v(inn)
* at 1 Hz is its open-loop DC gain. Their bias is on from the start, for the operating point.
xbias low ib1 ib2 ib3 ib4 ib5 spare_vcm spare_comp bias_ok vdd 0 bias
.nodeset v(xbias.pgate)={vdd-0.75} v(xbias.ngate)=0.5 v(xbias.source)=0.07 v(xbias.start)=0
* Bias outputs that feed no block here sink into diodes, as in the core.
xload_spare_vcm spare_vcm spare_vcm 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
xload_spare_comp spare_comp spare_comp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
vac drive 0 dc 0 ac 1
xota1 vcm inn1 open1 low high low ib1 vdd 0 ota
lfeed1 open1 inn1 1G
cdrive1 drive inn1 1
xota2 vcm inn2 open2 low high low ib2 vdd 0 ota
lfeed2 open2 inn2 1G
cdrive2 drive inn2 1
xota3 vcm inn3 open3 low high low ib3 vdd 0 ota
lfeed3 open3 inn3 1G
cdrive3 drive inn3 1
xota4 vcm inn4 open4 low high low ib4 vdd 0 ota
lfeed4 open4 inn4 1G
cdrive4 drive inn4 1
xota5 vcm inn5 open5 low high low ib5 vdd 0 ota
lfeed5 open5 inn5 1G
cdrive5 drive inn5 1

.control
set num_threads=1
ac lin 1 1 1
let gain1 = mag(v(open1) / v(inn1))
let gain2 = mag(v(open2) / v(inn2))
let gain3 = mag(v(open3) / v(inn3))
let gain4 = mag(v(open4) / v(inn4))
let gain5 = mag(v(open5) / v(inn5))
print gain1 gain2 gain3 gain4 gain5
.endc
.end
