mazelin output noise estimate, OTA noise from .noise in each integrator and kT/C from the table
.include netlist/capacitors.spice
.include netlist/integ1.spice
.include netlist/integ2.spice
.include netlist/integ3.spice
.include netlist/integ4.spice
.include netlist/integ5.spice

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vhigh hi 0 {vdd}
vlow lo 0 0

xbias lo ib1 ib2 ib3 ib4 ib5 spare_vcm spare_comp bias_ok vdd 0 bias

* integ1 in its transfer phase (p1), its OTA input driven from the vcm port
vinput1 common1 0 dc {vdd/2} ac 1
xinteg1 mid mid mid out1 sum1 sum1 common1 hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo hi lo hi lo ib1 vdd 0 integ1
rdc1 out1 sum1 1g

* integ2 in its transfer phase (p2), its OTA input driven from the vcm port
vinput2 common2 0 dc {vdd/2} ac 1
xinteg2 mid mid out2 sum2 sum2 common2 lo hi hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo ib2 vdd 0 integ2
rdc2 out2 sum2 1g

* integ3 in its transfer phase (p1), its OTA input driven from the vcm port
vinput3 common3 0 dc {vdd/2} ac 1
xinteg3 mid mid mid mid out3 sum3 sum3 common3 hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo hi lo ib3 vdd 0 integ3
rdc3 out3 sum3 1g

* integ4 in its transfer phase (p2), its OTA input driven from the vcm port
vinput4 common4 0 dc {vdd/2} ac 1
xinteg4 mid mid out4 sum4 sum4 common4 lo hi hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo ib4 vdd 0 integ4
rdc4 out4 sum4 1g

* integ5 in its transfer phase (p1), its OTA input driven from the vcm port
vinput5 common5 0 dc {vdd/2} ac 1
xinteg5 mid mid out5 sum5 sum5 common5 hi lo lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo hi lo ib5 vdd 0 integ5
rdc5 out5 sum5 1g
cnext5 out5 0 5p

.control
op
noise v(out1) vinput1 dec 20 100 3400 1
let ota_noise_uv_1 = inoise_total * 1e6
print ota_noise_uv_1
noise v(out2) vinput2 dec 20 100 3400 1
let ota_noise_uv_2 = inoise_total * 1e6
print ota_noise_uv_2
noise v(out3) vinput3 dec 20 100 3400 1
let ota_noise_uv_3 = inoise_total * 1e6
print ota_noise_uv_3
noise v(out4) vinput4 dec 20 100 3400 1
let ota_noise_uv_4 = inoise_total * 1e6
print ota_noise_uv_4
noise v(out5) vinput5 dec 20 100 3400 1
let ota_noise_uv_5 = inoise_total * 1e6
print ota_noise_uv_5
.endc
.end
