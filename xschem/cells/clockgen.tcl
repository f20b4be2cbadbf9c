port ipin clk
port ipin pd
port ipin bias_ok
port opin p1
port opin p1b
port opin p2
port opin p2b
port opin p1e
port opin p1eb
port opin p2e
port opin p2eb
port opin p1v
port opin p1vb
port opin p2v
port opin p2vb
port opin p1ev
port opin p1evb
port opin p2ev
port opin p2evb
port opin clear
port opin clearb
port opin rst
port opin rstb
port iopin vdd
port iopin vss

# reset
device inv_1 x1 0 0 {A bias_ok Y bias_low} {} {bias_ok complement}
device nor2_1 x2 400 0 {A pd B bias_low Y sync_resetb} {} {synchroniser held reset while pd high or bias_ok low}
device inv_1 x3 800 0 {A sync_resetb Y sync_reset} {} {active high reset for the a21oi stages}

# clock windows
# The low window opens a delay after CLK falls and closes as CLK rises, the high window the
# other way round, so no synchroniser stage can change while the next one is still open.
device inv_1 x4 0 300 {A clk Y clkb} {} {clk complement for the p1 gate and the window delay}
device res_high_po R1 400 300 {P clkb M clk_ramp B vss} {W 0.35 L 150} {delay resistor, window gap of about 6 ns at ff}
device cap_mim_m3_1 C1 800 300 {c0 clk_ramp c1 vss} {W 5 L 5} {delay capacitor, window gap of about 6 ns at ff}
device pfet_01v8 MD1p 1200 300 {D clk_late G clk_ramp S vdd B vdd} {W 0.42 L 0.5} {ramp detector, l=0.5 limits crowbar current}
device nfet_01v8 MD1n 1600 300 {D clk_late G clk_ramp S vss B vss} {W 0.42 L 0.5} {ramp detector, l=0.5 limits crowbar current}
device nor2_1 x5 2000 300 {A clk B clk_late Y clk_low} {} {low window}

# release synchroniser
# Three set-reset stages set in the low, high and low windows, so release lands a short delay
# after a falling CLK edge, 0.5 to 1.5 periods after the reset ends. A stopped clock never
# completes the sequence.
device o21ai_1 x6 0 600 {A1 clk_low A2 sync1 B1 sync_resetb Y sync1_b} {} {first stage, set in the low window}
device inv_1 x7 400 600 {A sync1_b Y sync1} {} {first stage feedback}
device nand3_1 x8 800 600 {A sync1 B clk C clk_late Y sync2_set_b} {} {high window, once the first stage is set}
device a21oi_1 x9 1200 600 {A1 sync2_set_b A2 sync2_b B1 sync_reset Y sync2} {} {second stage}
device inv_1 x10 1600 600 {A sync2 Y sync2_b} {} {second stage feedback}
device nand2_1 x11 2000 600 {A clk_low B sync2 Y run_set_b} {} {low window, once the second stage is set}
device a21oi_1 x12 2400 600 {A1 run_set_b A2 clear B1 sync_reset Y run} {} {third stage, its feedback is the clear output}

# stop ordering
# stop_hold_b falls late after stop rises and rises late after it falls, and stop_gate rises
# after stop_hold_b has fallen and falls with stop, so the v phases never glitch low at entry
# or release.
device res_high_po R2 0 900 {P clear M stop_ramp B vss} {W 0.35 L 150} {delay resistor, about 9 ns at ff}
device cap_mim_m3_1 C2 400 900 {c0 stop_ramp c1 vss} {W 7.5 L 7.5} {delay capacitor, about 9 ns at ff}
device pfet_01v8 MD2p 800 900 {D stop_hold_b G stop_ramp S vdd B vdd} {W 1 L 0.5} {ramp detector, l=0.5 limits crowbar current}
device nfet_01v8 MD2n 1200 900 {D stop_hold_b G stop_ramp S vss B vss} {W 1 L 0.5} {ramp detector, l=0.5 limits crowbar current}
device nor2_1 x13 1600 900 {A run B stop_hold_b Y stop_gate} {} {stop_gate rises after stop_hold_b falls and falls with stop}

# non-overlap core
device nor3_1 x14 0 1200 {A clkb B hold2 C stop_gate Y early1} {} {p1 starts once clk is high and p2 has been low for the gap}
device nor3_1 x15 400 1200 {A clk B hold1 C stop_gate Y early2} {} {p2 starts once clk is low and p1 has been low for the gap}

# Every driver NMOS below has L=0.18. At L=0.15 and a width of 1 um or more the kit's
# model makes ngspice fail Newton near every clock edge at ff, -40 C and cut the step to a
# few ps, which slows a full filter run several times over.

# phase 1
device nfet_01v8 MB1na 0 1500 {D p1b G early1 S vss B vss} {W 1.5 L 0.18} {p1b driver, rises once early1 and its delayed copy are low, l=0.18 for convergence}
device nfet_01v8 MB1nb 400 1500 {D p1b G tail1 S vss B vss} {W 1.5 L 0.18} {p1b driver, rises once early1 and its delayed copy are low, l=0.18 for convergence}
device pfet_01v8_hvt MB1pa 800 1500 {D p1b_stack G early1 S vdd B vdd} {W 6 L 0.15} {p1b driver, rises once early1 and its delayed copy are low, series pmos twice as wide, hvt for leakage at ff_hot}
device pfet_01v8_hvt MB1pb 1200 1500 {D p1b G tail1 S p1b_stack B vdd} {W 6 L 0.15} {p1b driver, rises once early1 and its delayed copy are low, series pmos twice as wide, hvt for leakage at ff_hot}
device nfet_01v8 MP1n 1600 1500 {D p1 G p1b S vss B vss} {W 1.5 L 0.18} {p1 driver for 0.3 pf, about 3 ns edges at ss_cold, l=0.18 for convergence}
device pfet_01v8_hvt MP1p 2000 1500 {D p1 G p1b S vdd B vdd} {W 3 L 0.15} {p1 driver for 0.3 pf, about 3 ns edges at ss_cold, hvt for leakage at ff_hot}
device nfet_01v8 MEB1na 2400 1500 {D p1eb G early1 S p1eb_stack B vss} {W 3 L 0.18} {p1eb driver, falls only after p1 has risen, series nmos twice as wide, l=0.18 for convergence}
device nfet_01v8 MEB1nb 2800 1500 {D p1eb_stack G p1 S vss B vss} {W 3 L 0.18} {p1eb driver, falls only after p1 has risen, series nmos twice as wide, l=0.18 for convergence}
device pfet_01v8_hvt MEB1pa 0 1800 {D p1eb G early1 S vdd B vdd} {W 3 L 0.15} {p1eb driver, falls only after p1 has risen, hvt for leakage at ff_hot}
device pfet_01v8_hvt MEB1pb 400 1800 {D p1eb G p1 S vdd B vdd} {W 3 L 0.15} {p1eb driver, falls only after p1 has risen, hvt for leakage at ff_hot}
device nfet_01v8 ME1n 800 1800 {D p1e G p1eb S vss B vss} {W 1.5 L 0.18} {p1e driver for 0.3 pf, about 3 ns edges at ss_cold, l=0.18 for convergence}
device pfet_01v8_hvt ME1p 1200 1800 {D p1e G p1eb S vdd B vdd} {W 3 L 0.15} {p1e driver for 0.3 pf, about 3 ns edges at ss_cold, hvt for leakage at ff_hot}
device res_high_po R3 1600 1800 {P p1eb M lead_ramp1 B vss} {W 0.35 L 120} {delay resistor, early lead about 8 ns at ff}
device cap_mim_m3_1 C3 2000 1800 {c0 lead_ramp1 c1 vss} {W 7.5 L 7.5} {delay capacitor, early lead about 8 ns at ff}
device pfet_01v8 MD3p 2400 1800 {D tail1 G lead_ramp1 S vdd B vdd} {W 0.42 L 0.5} {ramp detector, l=0.5 limits crowbar current}
device nfet_01v8 MD3n 2800 1800 {D tail1 G lead_ramp1 S vss B vss} {W 0.42 L 0.5} {ramp detector, l=0.5 limits crowbar current}
device res_high_po R4 0 2100 {P p1b M gap_ramp1 B vss} {W 0.35 L 360} {delay resistor, non-overlap about 30 ns at ff_cold}
device cap_mim_m3_1 C4 400 2100 {c0 gap_ramp1 c1 vss} {W 10 L 10} {delay capacitor, non-overlap about 30 ns at ff_cold}
device pfet_01v8 MD4p 800 2100 {D hold1 G gap_ramp1 S vdd B vdd} {W 0.42 L 0.5} {ramp detector, l=0.5 limits crowbar current}
device nfet_01v8 MD4n 1200 2100 {D hold1 G gap_ramp1 S vss B vss} {W 0.42 L 0.5} {ramp detector, l=0.5 limits crowbar current}
device nfet_01v8 MV1na 1600 2100 {D p1v G p1b S p1v_stack B vss} {W 3 L 0.18} {p1v driver, p1 or stop_hold, series nmos twice as wide, l=0.18 for convergence}
device nfet_01v8 MV1nb 2000 2100 {D p1v_stack G stop_hold_b S vss B vss} {W 3 L 0.18} {p1v driver, p1 or stop_hold, series nmos twice as wide, l=0.18 for convergence}
device pfet_01v8_hvt MV1pa 2400 2100 {D p1v G p1b S vdd B vdd} {W 3 L 0.15} {p1v driver, p1 or stop_hold, hvt for leakage at ff_hot}
device pfet_01v8_hvt MV1pb 2800 2100 {D p1v G stop_hold_b S vdd B vdd} {W 3 L 0.15} {p1v driver, p1 or stop_hold, hvt for leakage at ff_hot}
device nfet_01v8 MVB1n 0 2400 {D p1vb G p1v S vss B vss} {W 1.5 L 0.18} {p1vb driver for 0.3 pf, about 3 ns edges at ss_cold, l=0.18 for convergence}
device pfet_01v8_hvt MVB1p 400 2400 {D p1vb G p1v S vdd B vdd} {W 3 L 0.15} {p1vb driver for 0.3 pf, about 3 ns edges at ss_cold, hvt for leakage at ff_hot}
device nfet_01v8 MEV1na 800 2400 {D p1ev G p1eb S p1ev_stack B vss} {W 3 L 0.18} {p1ev driver, p1e or stop_hold, series nmos twice as wide, l=0.18 for convergence}
device nfet_01v8 MEV1nb 1200 2400 {D p1ev_stack G stop_hold_b S vss B vss} {W 3 L 0.18} {p1ev driver, p1e or stop_hold, series nmos twice as wide, l=0.18 for convergence}
device pfet_01v8_hvt MEV1pa 1600 2400 {D p1ev G p1eb S vdd B vdd} {W 3 L 0.15} {p1ev driver, p1e or stop_hold, hvt for leakage at ff_hot}
device pfet_01v8_hvt MEV1pb 2000 2400 {D p1ev G stop_hold_b S vdd B vdd} {W 3 L 0.15} {p1ev driver, p1e or stop_hold, hvt for leakage at ff_hot}
device nfet_01v8 MEVB1n 2400 2400 {D p1evb G p1ev S vss B vss} {W 1.5 L 0.18} {p1evb driver for 0.3 pf, about 3 ns edges at ss_cold, l=0.18 for convergence}
device pfet_01v8_hvt MEVB1p 2800 2400 {D p1evb G p1ev S vdd B vdd} {W 3 L 0.15} {p1evb driver for 0.3 pf, about 3 ns edges at ss_cold, hvt for leakage at ff_hot}

# phase 2
device nfet_01v8 MB2na 0 2700 {D p2b G early2 S vss B vss} {W 1.5 L 0.18} {p2b driver, rises once early2 and its delayed copy are low, l=0.18 for convergence}
device nfet_01v8 MB2nb 400 2700 {D p2b G tail2 S vss B vss} {W 1.5 L 0.18} {p2b driver, rises once early2 and its delayed copy are low, l=0.18 for convergence}
device pfet_01v8_hvt MB2pa 800 2700 {D p2b_stack G early2 S vdd B vdd} {W 6 L 0.15} {p2b driver, rises once early2 and its delayed copy are low, series pmos twice as wide, hvt for leakage at ff_hot}
device pfet_01v8_hvt MB2pb 1200 2700 {D p2b G tail2 S p2b_stack B vdd} {W 6 L 0.15} {p2b driver, rises once early2 and its delayed copy are low, series pmos twice as wide, hvt for leakage at ff_hot}
device nfet_01v8 MP2n 1600 2700 {D p2 G p2b S vss B vss} {W 1.5 L 0.18} {p2 driver for 0.3 pf, about 3 ns edges at ss_cold, l=0.18 for convergence}
device pfet_01v8_hvt MP2p 2000 2700 {D p2 G p2b S vdd B vdd} {W 3 L 0.15} {p2 driver for 0.3 pf, about 3 ns edges at ss_cold, hvt for leakage at ff_hot}
device nfet_01v8 MEB2na 2400 2700 {D p2eb G early2 S p2eb_stack B vss} {W 3 L 0.18} {p2eb driver, falls only after p2 has risen, series nmos twice as wide, l=0.18 for convergence}
device nfet_01v8 MEB2nb 2800 2700 {D p2eb_stack G p2 S vss B vss} {W 3 L 0.18} {p2eb driver, falls only after p2 has risen, series nmos twice as wide, l=0.18 for convergence}
device pfet_01v8_hvt MEB2pa 0 3000 {D p2eb G early2 S vdd B vdd} {W 3 L 0.15} {p2eb driver, falls only after p2 has risen, hvt for leakage at ff_hot}
device pfet_01v8_hvt MEB2pb 400 3000 {D p2eb G p2 S vdd B vdd} {W 3 L 0.15} {p2eb driver, falls only after p2 has risen, hvt for leakage at ff_hot}
device nfet_01v8 ME2n 800 3000 {D p2e G p2eb S vss B vss} {W 1.5 L 0.18} {p2e driver for 0.3 pf, about 3 ns edges at ss_cold, l=0.18 for convergence}
device pfet_01v8_hvt ME2p 1200 3000 {D p2e G p2eb S vdd B vdd} {W 3 L 0.15} {p2e driver for 0.3 pf, about 3 ns edges at ss_cold, hvt for leakage at ff_hot}
device res_high_po R5 1600 3000 {P p2eb M lead_ramp2 B vss} {W 0.35 L 120} {delay resistor, early lead about 8 ns at ff}
device cap_mim_m3_1 C5 2000 3000 {c0 lead_ramp2 c1 vss} {W 7.5 L 7.5} {delay capacitor, early lead about 8 ns at ff}
device pfet_01v8 MD5p 2400 3000 {D tail2 G lead_ramp2 S vdd B vdd} {W 0.42 L 0.5} {ramp detector, l=0.5 limits crowbar current}
device nfet_01v8 MD5n 2800 3000 {D tail2 G lead_ramp2 S vss B vss} {W 0.42 L 0.5} {ramp detector, l=0.5 limits crowbar current}
device res_high_po R6 0 3300 {P p2b M gap_ramp2 B vss} {W 0.35 L 360} {delay resistor, non-overlap about 30 ns at ff_cold}
device cap_mim_m3_1 C6 400 3300 {c0 gap_ramp2 c1 vss} {W 10 L 10} {delay capacitor, non-overlap about 30 ns at ff_cold}
device pfet_01v8 MD6p 800 3300 {D hold2 G gap_ramp2 S vdd B vdd} {W 0.42 L 0.5} {ramp detector, l=0.5 limits crowbar current}
device nfet_01v8 MD6n 1200 3300 {D hold2 G gap_ramp2 S vss B vss} {W 0.42 L 0.5} {ramp detector, l=0.5 limits crowbar current}
device nfet_01v8 MV2na 1600 3300 {D p2v G p2b S p2v_stack B vss} {W 3 L 0.18} {p2v driver, p2 or stop_hold, series nmos twice as wide, l=0.18 for convergence}
device nfet_01v8 MV2nb 2000 3300 {D p2v_stack G stop_hold_b S vss B vss} {W 3 L 0.18} {p2v driver, p2 or stop_hold, series nmos twice as wide, l=0.18 for convergence}
device pfet_01v8_hvt MV2pa 2400 3300 {D p2v G p2b S vdd B vdd} {W 3 L 0.15} {p2v driver, p2 or stop_hold, hvt for leakage at ff_hot}
device pfet_01v8_hvt MV2pb 2800 3300 {D p2v G stop_hold_b S vdd B vdd} {W 3 L 0.15} {p2v driver, p2 or stop_hold, hvt for leakage at ff_hot}
device nfet_01v8 MVB2n 0 3600 {D p2vb G p2v S vss B vss} {W 1.5 L 0.18} {p2vb driver for 0.3 pf, about 3 ns edges at ss_cold, l=0.18 for convergence}
device pfet_01v8_hvt MVB2p 400 3600 {D p2vb G p2v S vdd B vdd} {W 3 L 0.15} {p2vb driver for 0.3 pf, about 3 ns edges at ss_cold, hvt for leakage at ff_hot}
device nfet_01v8 MEV2na 800 3600 {D p2ev G p2eb S p2ev_stack B vss} {W 3 L 0.18} {p2ev driver, p2e or stop_hold, series nmos twice as wide, l=0.18 for convergence}
device nfet_01v8 MEV2nb 1200 3600 {D p2ev_stack G stop_hold_b S vss B vss} {W 3 L 0.18} {p2ev driver, p2e or stop_hold, series nmos twice as wide, l=0.18 for convergence}
device pfet_01v8_hvt MEV2pa 1600 3600 {D p2ev G p2eb S vdd B vdd} {W 3 L 0.15} {p2ev driver, p2e or stop_hold, hvt for leakage at ff_hot}
device pfet_01v8_hvt MEV2pb 2000 3600 {D p2ev G stop_hold_b S vdd B vdd} {W 3 L 0.15} {p2ev driver, p2e or stop_hold, hvt for leakage at ff_hot}
device nfet_01v8 MEVB2n 2400 3600 {D p2evb G p2ev S vss B vss} {W 1.5 L 0.18} {p2evb driver for 0.3 pf, about 3 ns edges at ss_cold, l=0.18 for convergence}
device pfet_01v8_hvt MEVB2p 2800 3600 {D p2evb G p2ev S vdd B vdd} {W 3 L 0.15} {p2evb driver for 0.3 pf, about 3 ns edges at ss_cold, hvt for leakage at ff_hot}

# clear and reset
device nfet_01v8 MCn 0 3900 {D clear G run S vss B vss} {W 1.5 L 0.18} {clear driver for 0.3 pf, about 3 ns edges at ss_cold, l=0.18 for convergence}
device pfet_01v8_hvt MCp 400 3900 {D clear G run S vdd B vdd} {W 3 L 0.15} {clear driver for 0.3 pf, about 3 ns edges at ss_cold, hvt for leakage at ff_hot}
device nfet_01v8 MCBn 800 3900 {D clearb G clear S vss B vss} {W 1.5 L 0.18} {clearb driver for 0.3 pf, about 3 ns edges at ss_cold, l=0.18 for convergence}
device pfet_01v8_hvt MCBp 1200 3900 {D clearb G clear S vdd B vdd} {W 3 L 0.15} {clearb driver for 0.3 pf, about 3 ns edges at ss_cold, hvt for leakage at ff_hot}
device nfet_01v8 MRn 1600 3900 {D rst G run S vss B vss} {W 1.5 L 0.18} {rst driver for 0.3 pf, about 3 ns edges at ss_cold, l=0.18 for convergence}
device pfet_01v8_hvt MRp 2000 3900 {D rst G run S vdd B vdd} {W 3 L 0.15} {rst driver for 0.3 pf, about 3 ns edges at ss_cold, hvt for leakage at ff_hot}
device nfet_01v8 MRBn 2400 3900 {D rstb G rst S vss B vss} {W 1.5 L 0.18} {rstb driver for 0.3 pf, about 3 ns edges at ss_cold, l=0.18 for convergence}
device pfet_01v8_hvt MRBp 2800 3900 {D rstb G rst S vdd B vdd} {W 3 L 0.15} {rstb driver for 0.3 pf, about 3 ns edges at ss_cold, hvt for leakage at ff_hot}
