bias_ok static trip point against the final current of the same sample

.csparam vdd_level={vdd}
.option reltol=1e-4 method=gear

vsupply vdd 0 {vdd}
vpd pd 0 dc 0 pulse({vdd} 0 1u 10n 10n 1 2)
xdut pd out1 out2 out3 out4 out5 out6 out7 ok vdd 0 bias

* consumer diodes
xd1 out1 out1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
xd2 out2 out2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
xd3 out3 out3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
xd4 out4 out4 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
xd5 out5 out5 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
xd6 out6 out6 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
xd7 out7 out7 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097

* ngate forcing, open during the start-up run
vforce force 0 0
rforce force xdut.ngate 1e15

.control
save v(ok) v(xdut.ngate) i(vforce) @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]

* start-up from power-down release
tran 10n 20u
let i_core = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]
meas tran ngate_start find v(xdut.ngate) at=20u
meas tran i_start find i_core at=20u
meas tran ok_start find v(ok) at=20u
if ok_start < 0.5 * vdd_level
  echo bias_trip: BIAS_OK low at the end of the start-up run
  quit 1
end
set i_start_value = "$&i_start"

* ngate forced, the operating point where the forcing current crosses zero
alter rforce = 1m
dc vforce 0 $&vdd_level 1m
let i_core = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]
let ok_level = v(ok) / vdd_level
let i_force = i(vforce)
meas dc v_op when i_force=0 cross=last
meas dc i_op find i_core at=$&v_op
meas dc v_trip when ok_level=0.5 rise=last
meas dc i_trip find i_core at=$&v_trip

let i_start = $i_start_value
let start_error = abs(i_start - i_op) / i_op
if start_error > 0.05
  echo bias_trip: start-up run ended off the operating point, $&i_start against $&i_op
  quit 1
end
if v_trip >= v_op
  echo bias_trip: BIAS_OK still low at the operating point
  quit 1
end

let i_op_ua = i_op * 1e6
let trip_percent = 100 * i_trip / i_op
print i_op_ua trip_percent
.endc

.end
