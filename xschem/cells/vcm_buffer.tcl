port ipin pd
port ipin ibias
port opin vcm
port opin vtp
port opin vtn
port iopin vdd
port iopin vss

# divider
device inv_1 x1 0 0 {A pd Y pd_b} {} {pd complement}
device pfet_01v8 M20 400 0 {D top G pd S vdd B vdd} {W 16 L 0.15 nf 4} {series switch, wide so its ron stays near that of m21}
device res_high_po R1 800 0 {P top M vtp B vss} {W 1 L 339.4} {upper half less vt, about 110 kohm}
device res_high_po R2 1200 0 {P vtp M mid B vss} {W 1 L 4.37} {vt segment, 0.008 of the string}
device res_high_po R3 1600 0 {P mid M vtn B vss} {W 1 L 4.37} {vt segment, same as r2}
device res_high_po R4 2000 0 {P vtn M bottom B vss} {W 1 L 339.4} {lower half less vt, same as r1}
device nfet_01v8 M21 2400 0 {D bottom G pd_b S vss B vss} {W 4 L 0.15 nf 2} {series switch, opens the string in power-down}
device cap_mim_m3_1 C1 2800 0 {c0 vtp c1 vss} {W 44 L 44} {about 4 pf, holds vtp against the dac charge}
device cap_mim_m3_1 C2 3200 0 {c0 vtn c1 vss} {W 44 L 44} {about 4 pf, holds vtn against the dac charge}
device cap_mim_m3_1 C3 3600 0 {c0 mid c1 vss} {W 32 L 32} {about 2 pf, filters the buffer input}

# buffer
device nfet_01v8 M1 0 300 {D ibias G ibias S vss B vss} {W 2 L 2} {consumer diode for the 1 ua from bias}
device nfet_01v8 M2 400 300 {D tail G ibias S vss B vss} {W 16 L 2 nf 8} {tail, eight units of m1 for gm against the 20 pf load}
device nfet_01v8_lvt M3 800 300 {D mirror G mid S tail B vss} {W 8 L 1 nf 2} {non-inverting input, lvt for headroom at 0.81 v}
device nfet_01v8_lvt M4 1200 300 {D vcm G vcm S tail B vss} {W 8 L 1 nf 2} {inverting input, tied to the output}
device pfet_01v8_lvt M5 1600 300 {D mirror G mirror S vdd B vdd} {W 4 L 4} {mirror load, long for gain}
device pfet_01v8_lvt M6 2000 300 {D vcm G mirror S vdd B vdd} {W 4 L 4} {mirror load, drives vcm}
device nfet_01v8 M7 2400 300 {D ibias G pd S vss B vss} {W 0.42 L 0.5} {holds the tail off in power-down}
device pfet_01v8 M8 2800 300 {D mirror G pd_b S vdd B vdd} {W 0.42 L 0.5} {holds the load off in power-down, vcm floats}
