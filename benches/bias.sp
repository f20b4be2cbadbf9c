bias start-up from power-down release and from a slow supply ramp

.csparam vdd_level={vdd}

* the default reltol lets the transient rest about 9 percent off the operating point
.option reltol=1e-4 method=gear

* release from power-down, steady supply
vsupply_a vdd_a 0 {vdd}
vpd pd_source 0 pulse({vdd} 0 2u 10n 10n 1 2)
rpd pd_source pd_a 1k
xa pd_a out_a 2_a 3_a 4_a 5_a vcm_a comp_a ok_a vdd_a 0 bias
vsense_a out_a 1_a 0

* slow supply ramp with pd low
vsupply_b vdd_b 0 pwl(0 0 100u {vdd})
rpd_b pd_b 0 1k
xb pd_b out_b 2_b 3_b 4_b 5_b vcm_b comp_b ok_b vdd_b 0 bias
vsense_b out_b 1_b 0

* forced-on reference, steady supply
vsupply_r vdd_r 0 {vdd}
rpd_r pd_r 0 1k
xr pd_r out_r 2_r 3_r 4_r 5_r vcm_r comp_r ok_r vdd_r 0 bias
vsense_r out_r 1_r 0
.nodeset v(xr.pgate)={vdd-0.75} v(xr.ngate)=0.5 v(xr.source)=0.07 v(xr.start)=0

* consumer diodes
.subckt consumer_diodes n1 n2 n3 n4 n5 n6 n7
xd1 n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xd2 n2 n2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xd3 n3 n3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xd4 n4 n4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xd5 n5 n5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xd6 n6 n6 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xd7 n7 n7 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends
xload_a 1_a 2_a 3_a 4_a 5_a vcm_a comp_a consumer_diodes
xload_b 1_b 2_b 3_b 4_b 5_b vcm_b comp_b consumer_diodes
xload_r 1_r 2_r 3_r 4_r 5_r vcm_r comp_r consumer_diodes

.control
save i(vsense_a) i(vsense_b) i(vsense_r) i(vsupply_a) i(vsupply_r) v(pd_a) v(ok_a) v(ok_b) v(vdd_b)
op
let iref = i(vsense_r)
if iref < 0.2e-6
  echo bias: forced-on reference failed, iref = $&iref
  quit 1
end
set iref_value = "$&iref"
tran 10n 140u 0 20n

let iref = $iref_value
let ia = i(vsense_a)
let ib = i(vsense_b)
let ea = abs(ia - iref) / iref
let eb = abs(ib - iref) / iref
let pd_a_level = v(pd_a) / vdd_level
let ok_a_level = v(ok_a) / vdd_level
let ib_ratio = ib / iref
meas tran t_release when pd_a_level=0.5 fall=1
meas tran t_supply when v(vdd_b)=1.619 rise=1
meas tran ta when ea=0.05 cross=last
meas tran tb when eb=0.05 cross=last
meas tran ia_end find ia at=140u
meas tran ib_end find ib at=140u
meas tran ir_end find i(vsense_r) at=140u
meas tran idd_a avg i(vsupply_a) from=130u to=140u
meas tran idd_off avg i(vsupply_a) from=1u to=1.9u
meas tran t_ok_a when ok_a_level=0.5 rise=1
let okb = v(ok_b) - 0.5 * v(vdd_b) - 0.05
meas tran t_ok_b when okb=0 rise=1
meas tran t_80_b when ib_ratio=0.8 rise=1
meas tran ok_fraction find ib_ratio when okb=0 rise=1

let reference_ua = iref * 1e6
let final_error_a = abs(ia_end - iref) / iref
let final_error_b = abs(ib_end - iref) / iref
let drift_r = abs(ir_end - iref) / iref
if final_error_a > 0.05 | final_error_b > 0.05 | drift_r > 0.05
  echo bias: final current off the forced-on reference
  quit 1
end

let startup_a_us = (ta - t_release) * 1e6
let startup_b_us = (tb - t_supply) * 1e6
let startup_us = startup_a_us
if startup_b_us > startup_a_us
  let startup_us = startup_b_us
end
let idd_bias_ua = -idd_a * 1e6
let idd_pd_bias_ua = -idd_off * 1e6
let bias_ok_us = (t_ok_a - t_release) * 1e6
let bias_ok_low_in_ramp = t_ok_b >= t_80_b
let bias_ok_fraction = ok_fraction
print reference_ua startup_a_us startup_b_us startup_us idd_bias_ua idd_pd_bias_ua bias_ok_us bias_ok_low_in_ramp bias_ok_fraction
.endc

.end
