mazelin OTA input offset in each integrator, one mismatch sample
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

* bias cell released, one current per integrator
xbias lo ib1 ib2 ib3 ib4 ib5 spare_vcm spare_comp bias_ok vdd 0 bias
.nodeset v(xbias.pgate)={vdd-0.75} v(xbias.ngate)=0.5 v(xbias.source)=0.07 v(xbias.start)=0

* Each integrator sits in its power-down clear state with the reset closed, so its OTA is a
* follower of VCM and OUT minus VCM is the OTA's offset within 1/A0.
xinteg1 mid mid mid out1 sum1 sum1 mid lo hi lo hi lo hi lo hi hi lo hi lo hi lo hi lo
+ lo hi hi lo lo ib1 vdd 0 integ1
xinteg2 mid mid out2 sum2 sum2 mid lo hi lo hi lo hi lo hi hi lo hi lo hi lo hi lo
+ hi lo lo ib2 vdd 0 integ2
xinteg3 mid mid mid mid out3 sum3 sum3 mid lo hi lo hi lo hi lo hi hi lo hi lo hi lo hi lo
+ hi lo lo ib3 vdd 0 integ3
xinteg4 mid mid out4 sum4 sum4 mid lo hi lo hi lo hi lo hi hi lo hi lo hi lo hi lo
+ hi lo lo ib4 vdd 0 integ4
xinteg5 mid mid out5 sum5 sum5 mid lo hi lo hi lo hi lo hi hi lo hi lo hi lo hi lo
+ hi lo lo ib5 vdd 0 integ5
cnext5 out5 0 5p

.control
op
let offset_integ1_mv = 1000 * (v(out1) - v(mid))
let offset_integ2_mv = 1000 * (v(out2) - v(mid))
let offset_integ3_mv = 1000 * (v(out3) - v(mid))
let offset_integ4_mv = 1000 * (v(out4) - v(mid))
let offset_integ5_mv = 1000 * (v(out5) - v(mid))
print offset_integ1_mv offset_integ2_mv offset_integ3_mv offset_integ4_mv offset_integ5_mv
.endc
.end
