clockgen testbench

.param period=7.8125u
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* clock through a kit buffer
vclock clock_source 0 pulse(0 {vdd} 1u 2n 2n '0.5*period-2n' {period})
rclock clock_source clock_in 1k
xclock clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* power-down release, bias_ok while clk is high, power-down again during p2
vpd pd_source 0 pwl(0 {vdd} 3u {vdd} 3.002u 0 45u 0 45.002u {vdd})
rpd pd_source pd 1k
vbias_ok bias_ok_source 0 pwl(0 0 10u 0 10.002u {vdd})
rbias_ok bias_ok_source bias_ok 1k

xdut clk pd bias_ok p1 p1b p2 p2b p1e p1eb p2e p2eb p1v p1vb p2v p2vb p1ev p1evb p2ev p2evb clear clearb rst rstb vdd_dut 0 clockgen
cp1 p1 0 0.3p
cp1b p1b 0 0.3p
cp2 p2 0 0.3p
cp2b p2b 0 0.3p
cp1e p1e 0 0.3p
cp1eb p1eb 0 0.3p
cp2e p2e 0 0.3p
cp2eb p2eb 0 0.3p
cp1v p1v 0 0.3p
cp1vb p1vb 0 0.3p
cp2v p2v 0 0.3p
cp2vb p2vb 0 0.3p
cp1ev p1ev 0 0.3p
cp1evb p1evb 0 0.3p
cp2ev p2ev 0 0.3p
cp2evb p2evb 0 0.3p
cclear clear 0 0.3p
cclearb clearb 0 0.3p
crst rst 0 0.3p
crstb rstb 0 0.3p

* bias_ok while clk is low
vbias_ok_low bias_ok_low_source 0 pwl(0 0 14u 0 14.002u {vdd})
rbias_ok_low bias_ok_low_source bias_ok_low 1k

xlow clk pd bias_ok_low p1_low p1b_low p2_low p2b_low p1e_low p1eb_low p2e_low p2eb_low p1v_low p1vb_low p2v_low p2vb_low p1ev_low p1evb_low p2ev_low p2evb_low clear_low clearb_low rst_low rstb_low vdd 0 clockgen
cp1_low p1_low 0 0.3p
cp1b_low p1b_low 0 0.3p
cp2_low p2_low 0 0.3p
cp2b_low p2b_low 0 0.3p
cp1e_low p1e_low 0 0.3p
cp1eb_low p1eb_low 0 0.3p
cp2e_low p2e_low 0 0.3p
cp2eb_low p2eb_low 0 0.3p
cp1v_low p1v_low 0 0.3p
cp1vb_low p1vb_low 0 0.3p
cp2v_low p2v_low 0 0.3p
cp2vb_low p2vb_low 0 0.3p
cp1ev_low p1ev_low 0 0.3p
cp1evb_low p1evb_low 0 0.3p
cp2ev_low p2ev_low 0 0.3p
cp2evb_low p2evb_low 0 0.3p
cclear_low clear_low 0 0.3p
cclearb_low clearb_low 0 0.3p
crst_low rst_low 0 0.3p
crstb_low rstb_low 0 0.3p

* clock stopped low
vstill still_source 0 0
rstill still_source still_in 1k
xstill still_in 0 0 vdd vdd clk_stopped sky130_fd_sc_hd__buf_2

xidle clk_stopped pd bias_ok p1_idle p1b_idle p2_idle p2b_idle p1e_idle p1eb_idle p2e_idle p2eb_idle p1v_idle p1vb_idle p2v_idle p2vb_idle p1ev_idle p1evb_idle p2ev_idle p2evb_idle clear_idle clearb_idle rst_idle rstb_idle vdd 0 clockgen
cp1_idle p1_idle 0 0.3p
cp1b_idle p1b_idle 0 0.3p
cp2_idle p2_idle 0 0.3p
cp2b_idle p2b_idle 0 0.3p
cp1e_idle p1e_idle 0 0.3p
cp1eb_idle p1eb_idle 0 0.3p
cp2e_idle p2e_idle 0 0.3p
cp2eb_idle p2eb_idle 0 0.3p
cp1v_idle p1v_idle 0 0.3p
cp1vb_idle p1vb_idle 0 0.3p
cp2v_idle p2v_idle 0 0.3p
cp2vb_idle p2vb_idle 0 0.3p
cp1ev_idle p1ev_idle 0 0.3p
cp1evb_idle p1evb_idle 0 0.3p
cp2ev_idle p2ev_idle 0 0.3p
cp2evb_idle p2evb_idle 0 0.3p
cclear_idle clear_idle 0 0.3p
cclearb_idle clearb_idle 0 0.3p
crst_idle rst_idle 0 0.3p
crstb_idle rstb_idle 0 0.3p

.options method=gear
.tran 1n 50u

* power-down state, before release and after entry
.meas tran pd_p1 find v(p1) at=2u
.meas tran pd_p1b find v(p1b) at=2u
.meas tran pd_p2 find v(p2) at=2u
.meas tran pd_p2b find v(p2b) at=2u
.meas tran pd_p1e find v(p1e) at=2u
.meas tran pd_p1eb find v(p1eb) at=2u
.meas tran pd_p2e find v(p2e) at=2u
.meas tran pd_p2eb find v(p2eb) at=2u
.meas tran pd_p1v find v(p1v) at=2u
.meas tran pd_p1vb find v(p1vb) at=2u
.meas tran pd_p2v find v(p2v) at=2u
.meas tran pd_p2vb find v(p2vb) at=2u
.meas tran pd_p1ev find v(p1ev) at=2u
.meas tran pd_p1evb find v(p1evb) at=2u
.meas tran pd_p2ev find v(p2ev) at=2u
.meas tran pd_p2evb find v(p2evb) at=2u
.meas tran pd_clear find v(clear) at=2u
.meas tran pd_clearb find v(clearb) at=2u
.meas tran pd_rst find v(rst) at=2u
.meas tran pd_rstb find v(rstb) at=2u
.meas tran pd_state_1 param='(pd_p1 < 0.1*vdd) * (pd_p1b > 0.9*vdd) * (pd_p2 < 0.1*vdd) * (pd_p2b > 0.9*vdd) * (pd_p1e < 0.1*vdd) * (pd_p1eb > 0.9*vdd) * (pd_p2e < 0.1*vdd) * (pd_p2eb > 0.9*vdd) * (pd_p1v > 0.9*vdd) * (pd_p1vb < 0.1*vdd)'
.meas tran pd_state_2 param='(pd_p2v > 0.9*vdd) * (pd_p2vb < 0.1*vdd) * (pd_p1ev > 0.9*vdd) * (pd_p1evb < 0.1*vdd) * (pd_p2ev > 0.9*vdd) * (pd_p2evb < 0.1*vdd) * (pd_clear > 0.9*vdd) * (pd_clearb < 0.1*vdd) * (pd_rst > 0.9*vdd) * (pd_rstb < 0.1*vdd)'
.meas tran entry_p1 find v(p1) at=49.5u
.meas tran entry_p1b find v(p1b) at=49.5u
.meas tran entry_p2 find v(p2) at=49.5u
.meas tran entry_p2b find v(p2b) at=49.5u
.meas tran entry_p1e find v(p1e) at=49.5u
.meas tran entry_p1eb find v(p1eb) at=49.5u
.meas tran entry_p2e find v(p2e) at=49.5u
.meas tran entry_p2eb find v(p2eb) at=49.5u
.meas tran entry_p1v find v(p1v) at=49.5u
.meas tran entry_p1vb find v(p1vb) at=49.5u
.meas tran entry_p2v find v(p2v) at=49.5u
.meas tran entry_p2vb find v(p2vb) at=49.5u
.meas tran entry_p1ev find v(p1ev) at=49.5u
.meas tran entry_p1evb find v(p1evb) at=49.5u
.meas tran entry_p2ev find v(p2ev) at=49.5u
.meas tran entry_p2evb find v(p2evb) at=49.5u
.meas tran entry_clear find v(clear) at=49.5u
.meas tran entry_clearb find v(clearb) at=49.5u
.meas tran entry_rst find v(rst) at=49.5u
.meas tran entry_rstb find v(rstb) at=49.5u
.meas tran entry_state_1 param='(entry_p1 < 0.1*vdd) * (entry_p1b > 0.9*vdd) * (entry_p2 < 0.1*vdd) * (entry_p2b > 0.9*vdd) * (entry_p1e < 0.1*vdd) * (entry_p1eb > 0.9*vdd) * (entry_p2e < 0.1*vdd) * (entry_p2eb > 0.9*vdd) * (entry_p1v > 0.9*vdd) * (entry_p1vb < 0.1*vdd)'
.meas tran entry_state_2 param='(entry_p2v > 0.9*vdd) * (entry_p2vb < 0.1*vdd) * (entry_p1ev > 0.9*vdd) * (entry_p1evb < 0.1*vdd) * (entry_p2ev > 0.9*vdd) * (entry_p2evb < 0.1*vdd) * (entry_clear > 0.9*vdd) * (entry_clearb < 0.1*vdd) * (entry_rst > 0.9*vdd) * (entry_rstb < 0.1*vdd)'
.meas tran powerdown_state_ok param='pd_state_1 * pd_state_2 * entry_state_1 * entry_state_2'

* v phases stay high through entry during p2
.meas tran entry_p2v min v(p2v) from=44.9u to=50u
.meas tran entry_p2ev min v(p2ev) from=44.9u to=50u
.meas tran entry_p2vb max v(p2vb) from=44.9u to=50u
.meas tran entry_p2evb max v(p2evb) from=44.9u to=50u
.meas tran entry_glitch_free param='(entry_p2v > 0.9*vdd) * (entry_p2ev > 0.9*vdd) * (entry_p2vb < 0.1*vdd) * (entry_p2evb < 0.1*vdd)'

* gaps in the fourth clock period, a switch counted off with c below 10 % and cb above 90 %
.meas tran gap_12_off_c when v(p1)='0.1*vdd' fall=1 td='1u+4.25*period'
.meas tran gap_12_off_cb when v(p1b)='0.9*vdd' rise=1 td='1u+4.25*period'
.meas tran gap_12_on_c when v(p2)='0.1*vdd' rise=1 td='1u+4.25*period'
.meas tran gap_12_on_cb when v(p2b)='0.9*vdd' fall=1 td='1u+4.25*period'
.meas tran gap_12 param='min(gap_12_on_c, gap_12_on_cb) - max(gap_12_off_c, gap_12_off_cb)'
.meas tran gap_21_off_c when v(p2)='0.1*vdd' fall=1 td='1u+4.75*period'
.meas tran gap_21_off_cb when v(p2b)='0.9*vdd' rise=1 td='1u+4.75*period'
.meas tran gap_21_on_c when v(p1)='0.1*vdd' rise=1 td='1u+4.75*period'
.meas tran gap_21_on_cb when v(p1b)='0.9*vdd' fall=1 td='1u+4.75*period'
.meas tran gap_21 param='min(gap_21_on_c, gap_21_on_cb) - max(gap_21_off_c, gap_21_off_cb)'
.meas tran gap_12v_off_c when v(p1v)='0.1*vdd' fall=1 td='1u+4.25*period'
.meas tran gap_12v_off_cb when v(p1vb)='0.9*vdd' rise=1 td='1u+4.25*period'
.meas tran gap_12v_on_c when v(p2v)='0.1*vdd' rise=1 td='1u+4.25*period'
.meas tran gap_12v_on_cb when v(p2vb)='0.9*vdd' fall=1 td='1u+4.25*period'
.meas tran gap_12v param='min(gap_12v_on_c, gap_12v_on_cb) - max(gap_12v_off_c, gap_12v_off_cb)'
.meas tran gap_21v_off_c when v(p2v)='0.1*vdd' fall=1 td='1u+4.75*period'
.meas tran gap_21v_off_cb when v(p2vb)='0.9*vdd' rise=1 td='1u+4.75*period'
.meas tran gap_21v_on_c when v(p1v)='0.1*vdd' rise=1 td='1u+4.75*period'
.meas tran gap_21v_on_cb when v(p1vb)='0.9*vdd' fall=1 td='1u+4.75*period'
.meas tran gap_21v param='min(gap_21v_on_c, gap_21v_on_cb) - max(gap_21v_off_c, gap_21v_off_cb)'
.meas tran nonoverlap_ns param='1e9*min(min(gap_12, gap_21), min(gap_12v, gap_21v))'

* early lead at mid-supply, and with the early switch fully off before the main one starts to open
.meas tran lead_1 trig v(p1e) val='0.5*vdd' fall=1 td='1u+4.25*period' targ v(p1) val='0.5*vdd' fall=1 td='1u+4.25*period'
.meas tran lead_2 trig v(p2e) val='0.5*vdd' fall=1 td='1u+4.75*period' targ v(p2) val='0.5*vdd' fall=1 td='1u+4.75*period'
.meas tran early_lead_ns param='1e9*min(lead_1, lead_2)'
.meas tran strict_1_off_c when v(p1e)='0.1*vdd' fall=1 td='1u+4.25*period'
.meas tran strict_1_off_cb when v(p1eb)='0.9*vdd' rise=1 td='1u+4.25*period'
.meas tran strict_1_open_c when v(p1)='0.9*vdd' fall=1 td='1u+4.25*period'
.meas tran strict_1_open_cb when v(p1b)='0.1*vdd' rise=1 td='1u+4.25*period'
.meas tran strict_1 param='min(strict_1_open_c, strict_1_open_cb) - max(strict_1_off_c, strict_1_off_cb)'
.meas tran strict_2_off_c when v(p2e)='0.1*vdd' fall=1 td='1u+4.75*period'
.meas tran strict_2_off_cb when v(p2eb)='0.9*vdd' rise=1 td='1u+4.75*period'
.meas tran strict_2_open_c when v(p2)='0.9*vdd' fall=1 td='1u+4.75*period'
.meas tran strict_2_open_cb when v(p2b)='0.1*vdd' rise=1 td='1u+4.75*period'
.meas tran strict_2 param='min(strict_2_open_c, strict_2_open_cb) - max(strict_2_off_c, strict_2_off_cb)'
.meas tran early_lead_strict_ns param='1e9*min(strict_1, strict_2)'

* early phases rise with or after the main ones
.meas tran rise_order_1 trig v(p1) val='0.5*vdd' rise=1 td='1u+4*period' targ v(p1e) val='0.5*vdd' rise=1 td='1u+4*period'
.meas tran rise_order_2 trig v(p2) val='0.5*vdd' rise=1 td='1u+4.5*period' targ v(p2e) val='0.5*vdd' rise=1 td='1u+4.5*period'
.meas tran early_rise_after_ns param='1e9*min(rise_order_1, rise_order_2)'

* edges, 10 to 90 %
.meas tran rise_p1 trig v(p1) val='0.1*vdd' rise=1 td='1u+4*period' targ v(p1) val='0.9*vdd' rise=1 td='1u+4*period'
.meas tran fall_p1b trig v(p1b) val='0.9*vdd' fall=1 td='1u+4*period' targ v(p1b) val='0.1*vdd' fall=1 td='1u+4*period'
.meas tran edge_ns param='1e9*max(rise_p1, fall_p1b)'
.meas tran edge_rise_p1 trig v(p1) val='0.1*vdd' rise=1 td='1u+4*period' targ v(p1) val='0.9*vdd' rise=1 td='1u+4*period'
.meas tran edge_fall_p1 trig v(p1) val='0.9*vdd' fall=1 td='1u+4*period' targ v(p1) val='0.1*vdd' fall=1 td='1u+4*period'
.meas tran edge_fall_p1b trig v(p1b) val='0.9*vdd' fall=1 td='1u+4*period' targ v(p1b) val='0.1*vdd' fall=1 td='1u+4*period'
.meas tran edge_rise_p1b trig v(p1b) val='0.1*vdd' rise=1 td='1u+4*period' targ v(p1b) val='0.9*vdd' rise=1 td='1u+4*period'
.meas tran edge_rise_p1e trig v(p1e) val='0.1*vdd' rise=1 td='1u+4*period' targ v(p1e) val='0.9*vdd' rise=1 td='1u+4*period'
.meas tran edge_fall_p1e trig v(p1e) val='0.9*vdd' fall=1 td='1u+4*period' targ v(p1e) val='0.1*vdd' fall=1 td='1u+4*period'
.meas tran edge_fall_p1eb trig v(p1eb) val='0.9*vdd' fall=1 td='1u+4*period' targ v(p1eb) val='0.1*vdd' fall=1 td='1u+4*period'
.meas tran edge_rise_p1eb trig v(p1eb) val='0.1*vdd' rise=1 td='1u+4*period' targ v(p1eb) val='0.9*vdd' rise=1 td='1u+4*period'
.meas tran edge_rise_p1v trig v(p1v) val='0.1*vdd' rise=1 td='1u+4*period' targ v(p1v) val='0.9*vdd' rise=1 td='1u+4*period'
.meas tran edge_fall_p1v trig v(p1v) val='0.9*vdd' fall=1 td='1u+4*period' targ v(p1v) val='0.1*vdd' fall=1 td='1u+4*period'
.meas tran edge_fall_p1vb trig v(p1vb) val='0.9*vdd' fall=1 td='1u+4*period' targ v(p1vb) val='0.1*vdd' fall=1 td='1u+4*period'
.meas tran edge_rise_p1vb trig v(p1vb) val='0.1*vdd' rise=1 td='1u+4*period' targ v(p1vb) val='0.9*vdd' rise=1 td='1u+4*period'
.meas tran edge_rise_p1ev trig v(p1ev) val='0.1*vdd' rise=1 td='1u+4*period' targ v(p1ev) val='0.9*vdd' rise=1 td='1u+4*period'
.meas tran edge_fall_p1ev trig v(p1ev) val='0.9*vdd' fall=1 td='1u+4*period' targ v(p1ev) val='0.1*vdd' fall=1 td='1u+4*period'
.meas tran edge_fall_p1evb trig v(p1evb) val='0.9*vdd' fall=1 td='1u+4*period' targ v(p1evb) val='0.1*vdd' fall=1 td='1u+4*period'
.meas tran edge_rise_p1evb trig v(p1evb) val='0.1*vdd' rise=1 td='1u+4*period' targ v(p1evb) val='0.9*vdd' rise=1 td='1u+4*period'
.meas tran edge_max_ns param='1e9*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(edge_rise_p1, edge_fall_p1), edge_fall_p1b), edge_rise_p1b), edge_rise_p1e), edge_fall_p1e), edge_fall_p1eb), edge_rise_p1eb), edge_rise_p1v), edge_fall_p1v), edge_fall_p1vb), edge_rise_p1vb), edge_rise_p1ev), edge_fall_p1ev), edge_fall_p1evb), edge_rise_p1evb)'

* release, its delay in periods and its offset from the falling clk edge before it
.meas tran release trig v(bias_ok) val='0.5*vdd' rise=1 targ v(rst) val='0.5*vdd' fall=1
.meas tran release_after_bias_ok_us param='1e6*release'
.meas tran release_periods param='release/period'
.meas tran release_at when v(rst)='0.5*vdd' fall=1
.meas tran release_edge_ns param='1e9*(release_at - 1u - 0.5*period - floor((release_at - 1u - 0.5*period)/period)*period)'
.meas tran release_low trig v(bias_ok_low) val='0.5*vdd' rise=1 targ v(rst_low) val='0.5*vdd' fall=1
.meas tran release_low_after_bias_ok_us param='1e6*release_low'
.meas tran release_low_periods param='release_low/period'
.meas tran release_low_at when v(rst_low)='0.5*vdd' fall=1
.meas tran release_low_edge_ns param='1e9*(release_low_at - 1u - 0.5*period - floor((release_low_at - 1u - 0.5*period)/period)*period)'
.meas tran rst_idle_min min v(rst_idle) from=10u to=50u
.meas tran rst_without_clock param='rst_idle_min > 0.9*vdd'

* supply current, two periods running and power-down with the clock on
.meas tran idd_running avg i(vdut) from='1u+3*period' to='1u+5*period'
.meas tran idd_clockgen_ua param='-1e6*idd_running'
.meas tran idd_down avg i(vdut) from=0.2u to=2.9u
.meas tran idd_powerdown_ua param='-1e6*idd_down'

.end
