trim_dac testbench

.param period=7.8125u
.param gap=20n
.param lead=10n
.param hold=100p
vsupply vdd 0 {vdd}

* references as from the vcm_buffer divider, VCM +- 0.0068 VDD
.param fraction=0.0068
vcm cm_source 0 {vdd/2}
rcm cm_source vcm 1k
vtp tp_source 0 {vdd/2+fraction*vdd}
rtp tp_source vtp 1k
vtn tn_source 0 {vdd/2-fraction*vdd}
rtn tn_source vtn 1k

* phases, clear for the first half period
vp1 p1 0 pulse(0 {vdd} '1*period+gap' 2n 2n '0.5*period-2*gap' {period})
vp1e p1e 0 pulse(0 {vdd} '1*period+gap' 2n 2n '0.5*period-2*gap-lead' {period})
vp1eb p1eb 0 pulse({vdd} 0 '1*period+gap' 2n 2n '0.5*period-2*gap-lead' {period})
vp2 p2 0 pulse(0 {vdd} '1.5*period+gap' 2n 2n '0.5*period-2*gap' {period})
vp2ev p2ev 0 pulse({vdd} 0 '1*period-gap-lead' 2n 2n '0.5*period+2*gap+lead' {period})
vp2evb p2evb 0 pulse(0 {vdd} '1*period-gap-lead' 2n 2n '0.5*period+2*gap+lead' {period})
vclear clear 0 pwl(0 {vdd} '0.5*period' {vdd} '0.5*period+2n' 0)
vclearb clearb 0 pwl(0 0 '0.5*period' 0 '0.5*period+2n' {vdd})

* summing nodes held at mid-rail on large capacitors
vhold hold 0 {vdd/2}
.ic v(sum_0)={vdd/2} v(sum_1)={vdd/2} v(sum_16)={vdd/2} v(sum_31)={vdd/2} v(sum_16_search)={vdd/2}
csum_0 sum_0 hold {hold}
csum_1 sum_1 hold {hold}
csum_16 sum_16 hold {hold}
csum_31 sum_31 hold {hold}
csum_16_search sum_16_search hold {hold}

* codes 0, 1, 16 and 31, and code 16 while searching
x0 0 0 0 0 0 0 p1 p2 p1e p1eb p2ev p2evb clear clearb vtp vtn vcm sum_0 vdd 0 trim_dac
x1 vdd 0 0 0 0 0 p1 p2 p1e p1eb p2ev p2evb clear clearb vtp vtn vcm sum_1 vdd 0 trim_dac
x16 0 0 0 0 vdd 0 p1 p2 p1e p1eb p2ev p2evb clear clearb vtp vtn vcm sum_16 vdd 0 trim_dac
x31 vdd vdd vdd vdd vdd 0 p1 p2 p1e p1eb p2ev p2evb clear clearb vtp vtn vcm sum_31 vdd 0 trim_dac
x16_search 0 0 0 0 vdd vdd p1 p2 p1e p1eb p2ev p2evb clear clearb vtp vtn vcm sum_16_search vdd 0 trim_dac

.tran 2n '6*period'

* charge drawn from the summing node per cycle over four p1 transfers, positive raises OUT
.meas tran start_0 find v(sum_0) at='1.75*period'
.meas tran end_0 find v(sum_0) at='5.75*period'
.meas tran start_1 find v(sum_1) at='1.75*period'
.meas tran end_1 find v(sum_1) at='5.75*period'
.meas tran start_16 find v(sum_16) at='1.75*period'
.meas tran end_16 find v(sum_16) at='5.75*period'
.meas tran start_31 find v(sum_31) at='1.75*period'
.meas tran end_31 find v(sum_31) at='5.75*period'
.meas tran charge_code0_fc param='1e15*hold*(start_0-end_0)/4'
.meas tran charge_code1_fc param='1e15*hold*(start_1-end_1)/4'
.meas tran charge_code16_fc param='1e15*hold*(start_16-end_16)/4'
.meas tran charge_code31_fc param='1e15*hold*(start_31-end_31)/4'
.meas tran start_16_search find v(sum_16_search) at='1.75*period'
.meas tran end_16_search find v(sum_16_search) at='5.75*period'
.meas tran charge_code16_search_fc param='1e15*hold*(start_16_search-end_16_search)/4'
.meas tran charge_down_code0_fc param='-charge_code0_fc'

* one unit is the lsb weight, half the swing between codes 0 and 1
.meas tran unit_charge_fc param='(charge_code1_fc-charge_code0_fc)/2'
.meas tran unit_cap_ff param='unit_charge_fc/(2*fraction*vdd)'
.meas tran msb_over_lsb param='(charge_code16_fc-charge_code0_fc)/(charge_code1_fc-charge_code0_fc)'
.meas tran full_scale_over_lsb param='(charge_code31_fc-charge_code0_fc)/(charge_code1_fc-charge_code0_fc)'

* error of the step from code 15 to code 16 in units, the largest transition
.meas tran msb_step_error param='abs(2*msb_over_lsb-full_scale_over_lsb-1)'

* shift of OUT while searching, in steps of one code, half a step down
.meas tran search_shift_steps param='(charge_code16_fc-charge_code16_search_fc)/(charge_code1_fc-charge_code0_fc)'

.end
