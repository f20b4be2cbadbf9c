port ipin inp
port ipin inn
port ipin en
port ipin track
port ipin strobe
port opin out
port iopin ibias
port iopin vdd
port iopin vss

# enable gating
device inv_1 x1 0 0 {A en Y enb} {} {en complement, holds the mirror off}
device and2_1 x2 400 0 {A track B en X track_on} {} {switches stay open while disabled}
device inv_1 x3 800 0 {A track_on Y track_onb} {} {track_on complement for the pmos switches}
device and2_1 x4 1200 0 {A strobe B en X fire} {} {latch never fires while disabled}

# input sampling
device nfet_01v8_lvt M1 0 300 {D hold_p G track_on S inp B vss} {W 1 L 0.35} {sampling switch, lvt for ron at 0.81 v and 1.62 v supply}
device pfet_01v8_lvt M2 400 300 {D hold_p G track_onb S inp B vdd} {W 1 L 0.35} {sampling switch, matched on both inputs so the injection is common mode}
device nfet_01v8_lvt M3 800 300 {D hold_n G track_on S inn B vss} {W 1 L 0.35} {sampling switch, lvt for ron at 0.81 v and 1.62 v supply}
device pfet_01v8_lvt M4 1200 300 {D hold_n G track_onb S inn B vdd} {W 1 L 0.35} {sampling switch, matched on both inputs so the injection is common mode}

# bias
device nfet_01v8 M5 0 600 {D ibias G en S bias_gate B vss} {W 1 L 0.5} {opens the ibias path while disabled}
device nfet_01v8 M6 400 600 {D bias_gate G bias_gate S vss B vss} {W 2 L 4} {mirror diode for 1 ua}
device nfet_01v8 M7 800 600 {D bias_gate G enb S vss B vss} {W 0.42 L 0.5} {holds the mirror off while disabled}
device nfet_01v8 M8 1200 600 {D tail G bias_gate S vss B vss} {W 8 L 4} {preamp tail 4 ua, w ratio 4 to the diode}

# preamplifier
device nfet_01v8_lvt M9 0 900 {D pre_n G hold_p S tail B vss} {W 20 L 4 nf 4} {input pair, wl=80 for 0.56 mv sigma, weak inversion for gm}
device nfet_01v8_lvt M10 400 900 {D pre_p G hold_n S tail B vss} {W 20 L 4 nf 4} {input pair, gate capacitance is the hold capacitor}
device pfet_01v8_lvt M11 800 900 {D pre_n G pre_n S vdd B vdd} {W 4 L 8} {diode load, lvt keeps pre_n above 0.7 v at ss_cold}
device pfet_01v8_lvt M12 1200 900 {D pre_p G pre_p S vdd B vdd} {W 4 L 8} {diode load, wl=32 so its mismatch adds 0.3 mv at the input}
device pfet_01v8_lvt M13 1600 900 {D pre_n G pre_p S vdd B vdd} {W 3 L 8} {cross load, 0.75 of the diode sets a gain of 20 to 26}
device pfet_01v8_lvt M14 2000 900 {D pre_p G pre_n S vdd B vdd} {W 3 L 8} {cross load, 0.75 of the diode sets a gain of 20 to 26}

# strong-arm latch
device nfet_01v8 M15 0 1200 {D latch_tail G fire S vss B vss} {W 0.5 L 0.5} {latch clock, weak so the input pair integrates before the cross pair regenerates}
device nfet_01v8_lvt M16 400 1200 {D latch_a G pre_p S latch_tail B vss} {W 4 L 0.5} {latch input, lvt for inputs near 0.75 v, sigma about 3.5 mv before the preamp gain}
device nfet_01v8_lvt M17 800 1200 {D latch_b G pre_n S latch_tail B vss} {W 4 L 0.5} {latch input}
device nfet_01v8 M18 1200 1200 {D decide_a G decide_b S latch_a B vss} {W 1 L 0.15} {cross pair, minimum length for fast regeneration}
device nfet_01v8 M19 1600 1200 {D decide_b G decide_a S latch_b B vss} {W 1 L 0.15} {cross pair, minimum length for fast regeneration}
device pfet_01v8 M20 2000 1200 {D decide_a G decide_b S vdd B vdd} {W 1 L 0.15} {cross pair, minimum length for fast regeneration}
device pfet_01v8 M21 2400 1200 {D decide_b G decide_a S vdd B vdd} {W 1 L 0.15} {cross pair, minimum length for fast regeneration}
device pfet_01v8 M22 0 1500 {D decide_a G fire S vdd B vdd} {W 0.42 L 0.15} {precharge}
device pfet_01v8 M23 400 1500 {D decide_b G fire S vdd B vdd} {W 0.42 L 0.15} {precharge}
device pfet_01v8 M24 800 1500 {D latch_a G fire S vdd B vdd} {W 0.42 L 0.15} {precharge}
device pfet_01v8 M25 1200 1500 {D latch_b G fire S vdd B vdd} {W 0.42 L 0.15} {precharge}

# hold until the next strobe
# Keep the inverter loads on both decide nodes equal. A latch load that depends on the stored
# state biases the next decision.
device inv_1 x5 0 1800 {A decide_a Y set} {} {set rises when inp > inn}
device inv_1 x6 400 1800 {A decide_b Y reset} {} {reset rises when inp < inn, same load as set}
device nor3_1 x7 800 1800 {A reset B state_b C enb Y state} {} {set-reset latch holds the decision, cleared while disabled so it never rests metastable}
device nor2_1 x8 1200 1800 {A set B state Y state_b} {} {set-reset latch holds the decision}
device and2_1 x9 1600 1800 {A state B en X out} {} {out low while disabled}
