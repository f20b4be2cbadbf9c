vcm_buffer loop gain, release from power-down and switching kicks

.csparam vdd_level={vdd}
.option reltol=1e-4 method=gear

* bias for the release runs, pd through 1 kohm with 10 ns edges
vsupply_bias_t vdd_bias_t 0 {vdd}
vpd pd_source 0 pulse({vdd} 0 2u 10n 10n 1 2)
rpd pd_source pd_t 1k
xbias_t pd_t ibias_a ibias_b n3_t n4_t n5_t n6_t n7_t ok_t vdd_bias_t 0 bias
xdiodes_t n3_t n4_t n5_t n6_t n7_t consumer_diodes

* release with vcm from 0 V
vsupply_a vdd_a 0 {vdd}
vibias_a ibias_a ibias_dut_a 0
xa pd_t ibias_dut_a vcm_a vtp_a vtn_a vdd_a 0 vcm_buffer
xload_a vcm_a switched_load

* release with vcm from vdd
vsupply_b vdd_b 0 {vdd}
vibias_b ibias_b ibias_dut_b 0
xb pd_t ibias_dut_b vcm_b vtp_b vtn_b vdd_b 0 vcm_buffer
xload_b vcm_b switched_load

.ic v(vcm_a)=0 v(xload_a.far)=0 v(xa.mid)=0 v(vtp_a)=0 v(vtn_a)=0
.ic v(vcm_b)={vdd} v(xload_b.far)={vdd} v(xb.mid)={vdd} v(vtp_b)={vdd} v(vtn_b)={vdd}

* steady buffer for the loop gain and the kicks
vsupply_bias_s vdd_bias_s 0 {vdd}
rpd_s pd_s 0 1k
xbias_s pd_s ibias_s n2_s n3_s n4_s n5_s n6_s n7_s ok_s vdd_bias_s 0 bias
xdiodes_s n3_s n4_s n5_s n6_s n7_s consumer_diodes
xdiode_s2 n2_s n2_s 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.nodeset v(xbias_s.pgate)={vdd-0.55} v(xbias_s.ngate)=0.65 v(xbias_s.start)=0
vsupply_s vdd_s 0 {vdd}
xs pd_s ibias_s vcm_s vtp_s vtn_s vdd_s 0 vcm_buffer
xload_s vcm_s switched_load

* closed-loop drive of the non-inverting input for the loop gain
iprobe 0 xs.mid dc 0 ac 1

* 50 fC kicks, one each 3.9 us, alternating in sign
vkick kick_source 0 pulse(0 {vdd} 5u 10n 10n 3.89u 7.8u)
rkick kick_source kick 1k
ckick kick vcm_s {50f/vdd}

* 5 pF external and the filter's switched capacitors, 15 pF behind 5 kohm
.subckt switched_load vcm
cext vcm 0 5p
rswitch vcm far 5k
cswitched far 0 15p
.ends

.subckt consumer_diodes n1 n2 n3 n4 n5
xd1 n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xd2 n2 n2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xd3 n3 n3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xd4 n4 n4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xd5 n5 n5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends

.control
save v(vcm_a) v(vcm_b) v(vcm_s) v(pd_t) v(kick_source) i(vsupply_a) i(vibias_a) v(xs.mid) v(vtp_s) v(vtn_s)

* loop gain from the closed loop, t = h / (1 - h) with unity feedback
ac dec 20 1k 1g
let h = v(vcm_s) / v(xs.mid)
let loop = h / (1 - h)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_unity find loop_phase when loop_db=0 fall=1
meas ac dc_gain_db find loop_db at=1k
let phase_margin = 180 + phase_unity
set phase_margin_value = "$&phase_margin"
set dc_gain_value = "$&dc_gain_db"

tran 10n 26u 0 10n
let err_a = abs(v(vcm_a) - v(vcm_a)[length(v(vcm_a)) - 1])
let err_b = abs(v(vcm_b) - v(vcm_b)[length(v(vcm_b)) - 1])
let pd_level = v(pd_t) / vdd_level
meas tran t_release when pd_level=0.5 fall=1
meas tran t_exit_a when err_a=2m cross=last
meas tran t_exit_b when err_b=2m cross=last
meas tran vcm_end_a find v(vcm_a) at=26u
meas tran vcm_end_b find v(vcm_b) at=26u
meas tran idd_a avg i(vsupply_a) from=24u to=26u
meas tran ibias_in avg i(vibias_a) from=24u to=26u
meas tran vcm_s_end find v(vcm_s) at=26u
meas tran vtp_end find v(vtp_s) at=26u
meas tran mid_end find v(xs.mid) at=26u
meas tran vtn_end find v(vtn_s) at=26u

* each kick is judged against the level just before the next edge
meas tran settled_1 find v(vcm_s) at=8.85u
meas tran settled_2 find v(vcm_s) at=12.75u
meas tran settled_3 find v(vcm_s) at=16.65u
let kick_err_1 = abs(v(vcm_s) - settled_1)
let kick_err_2 = abs(v(vcm_s) - settled_2)
let kick_err_3 = abs(v(vcm_s) - settled_3)
meas tran peak_1 max kick_err_1 from=5u to=8.85u
meas tran peak_2 max kick_err_2 from=8.9u to=12.75u
meas tran peak_3 max kick_err_3 from=12.8u to=16.65u
meas tran t_kick_1 when kick_err_1=0.5m cross=last from=5u to=8.85u
meas tran t_kick_2 when kick_err_2=0.5m cross=last from=8.9u to=12.75u
meas tran t_kick_3 when kick_err_3=0.5m cross=last from=12.8u to=16.65u

let phase_margin_deg = $phase_margin_value
let loop_gain_db = $dc_gain_value
let vcm_settle_us = (t_exit_a - t_release) * 1e6
if t_exit_b > t_exit_a
  let vcm_settle_us = (t_exit_b - t_release) * 1e6
end
let vcm_error_mv = abs(vcm_end_a - vdd_level / 2) * 1e3
if abs(vcm_end_b - vdd_level / 2) > abs(vcm_end_a - vdd_level / 2)
  let vcm_error_mv = abs(vcm_end_b - vdd_level / 2) * 1e3
end
let idd_vcm_ua = (-idd_a + ibias_in) * 1e6
let kick_mv = peak_2 * 1e3
let kick_recovery_us = (t_kick_1 - 5.005u) * 1e6
if (t_kick_2 - 8.905u) * 1e6 > kick_recovery_us
  let kick_recovery_us = (t_kick_2 - 8.905u) * 1e6
end
if (t_kick_3 - 12.805u) * 1e6 > kick_recovery_us
  let kick_recovery_us = (t_kick_3 - 12.805u) * 1e6
end
let vt_fraction = (vtp_end - vtn_end) / 2 / vdd_level
let divider_error_mv = (mid_end - vdd_level / 2) * 1e3
let buffer_offset_mv = (vcm_s_end - mid_end) * 1e3
let vcm_steady_error_mv = abs(vcm_s_end - vdd_level / 2) * 1e3
print phase_margin_deg loop_gain_db vcm_settle_us vcm_error_mv vcm_steady_error_mv idd_vcm_ua kick_mv kick_recovery_us vt_fraction divider_error_mv buffer_offset_mv
.endc

.end
