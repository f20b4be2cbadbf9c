port ipin inp
port ipin inn
port opin out
port ipin rst
port ipin rstb
port ipin pd
port ipin ibias
port iopin vdd
port iopin vss

# bias mirror
device nfet_01v8 M0 0 0 {D ibias G ibias S vss B vss} {W 3 L 3} {reference diode, 1 ua, mirror l for matching}
device nfet_01v8 M5 300 0 {D tail G ibias S vss B vss} {W 18 L 3} {tail, 6 x reference}
device nfet_01v8 M7 600 0 {D out G ibias S vss B vss} {W 66 L 3} {output sink, 22 x reference, vdsat below 0.15 v for swing}

# input pair
device nfet_01v8_lvt M1 0 400 {D mirror G inn S tail B vss} {W 60 L 2} {input pair, lvt for headroom at 0.81 v, large area for offset and flicker}
device nfet_01v8_lvt M2 300 400 {D first G inp S tail B vss} {W 60 L 2} {input pair, lvt for headroom at 0.81 v, large area for offset and flicker}

# mirror load and second stage
device pfet_01v8_lvt M3 0 800 {D mirror G mirror S vdd B vdd} {W 44 L 3} {mirror load at the current density of m6, which cancels the systematic offset, long l for matching}
device pfet_01v8_lvt M4 300 800 {D first G mirror S vdd B vdd} {W 44 L 3} {mirror load at the current density of m6, which cancels the systematic offset, long l for matching}
device pfet_01v8_lvt M6 600 800 {D out G first S vdd B vdd} {W 160 L 1.5} {second stage, wide for swing to vdd-0.21 v at ss_hot}

# compensation
device res_high_po R1 900 400 {P first M zero B vss} {W 0.35 L 11} {nulling resistor, about 12k, zero in the left half plane over all loads}
device cap_mim_m3_1 C1 1100 400 {c0 zero c1 out} {W 30 L 35} {miller capacitor, bottom plate on out}
device cap_mim_m3_1 C2 1300 400 {c0 zero c1 out} {W 30 L 35} {miller capacitor, bottom plate on out}

# power-down
device nfet_01v8 M8 900 0 {D ibias G pd S vss B vss} {W 0.42 L 0.15} {power-down, mirror gates to vss}
device pfet_01v8 M9 900 800 {D first G pdb S vdd B vdd} {W 0.42 L 0.15} {power-down, second stage gate to vdd}
device nfet_01v8 M10 1200 0 {D out G pd S vss B vss} {W 0.42 L 0.15} {power-down, holds out at vss}
device pfet_01v8 M11 1500 800 {D pdb G pd S vdd B vdd} {W 0.42 L 0.15} {pd inverter}
device nfet_01v8 M12 1500 0 {D pdb G pd S vss B vss} {W 0.42 L 0.15} {pd inverter}

# reset switch
device nfet_01v8_lvt M13 1800 400 {D out G rst S inn B vss} {W 1.5 L 0.15} {reset switch, same size as tgate}
device pfet_01v8_lvt M14 2100 400 {D out G rstb S inn B vdd} {W 4 L 0.35} {reset switch, same size as tgate}
