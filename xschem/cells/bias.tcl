port ipin pd
port opin ibias_ota1
port opin ibias_ota2
port opin ibias_ota3
port opin ibias_ota4
port opin ibias_ota5
port opin ibias_vcm
port opin ibias_comp
port opin bias_ok
port iopin vdd
port iopin vss

# core
device pfet_01v8_lvt M1 0 0 {D pgate G pgate S vdd B vdd} {W 4 L 2} {pmos diode of the core, lvt for headroom at ss_cold and 1.62 v}
device pfet_01v8_lvt M2 400 0 {D ngate G pgate S vdd B vdd} {W 4 L 2} {pmos mirror into the nmos diode, same as m1}
device nfet_01v8 M3 800 0 {D ngate G ngate S vss B vss} {W 2 L 2} {nmos diode, unit device near weak inversion at 1 ua}
device nfet_01v8 M4 1200 0 {D pgate G ngate S source B vss} {W 16 L 2 nf 8} {eight units of m3, the ratio sets delta vgs across r1}
device res_high_po R1 1600 0 {P source M vss B vss} {W 1 L 280} {about 75 kohm, sets 1 ua at tt}

# outputs
device pfet_01v8_lvt M10 0 300 {D ibias_ota1 G pgate S vdd B vdd} {W 4 L 2} {output mirror 1:1, lvt like m1}
device pfet_01v8_lvt M11 400 300 {D ibias_ota2 G pgate S vdd B vdd} {W 4 L 2} {output mirror 1:1, lvt like m1}
device pfet_01v8_lvt M12 800 300 {D ibias_ota3 G pgate S vdd B vdd} {W 4 L 2} {output mirror 1:1, lvt like m1}
device pfet_01v8_lvt M13 1200 300 {D ibias_ota4 G pgate S vdd B vdd} {W 4 L 2} {output mirror 1:1, lvt like m1}
device pfet_01v8_lvt M14 1600 300 {D ibias_ota5 G pgate S vdd B vdd} {W 4 L 2} {output mirror 1:1, lvt like m1}
device pfet_01v8_lvt M15 2000 300 {D ibias_vcm G pgate S vdd B vdd} {W 4 L 2} {output mirror 1:1, lvt like m1}
device pfet_01v8_lvt M16 2400 300 {D ibias_comp G pgate S vdd B vdd} {W 4 L 2} {output mirror 1:1, lvt like m1}
device nfet_01v8 M20 0 600 {D ibias_ota1 G pd S vss B vss} {W 0.42 L 0.5} {holds the output at vss in power-down}
device nfet_01v8 M21 400 600 {D ibias_ota2 G pd S vss B vss} {W 0.42 L 0.5} {holds the output at vss in power-down}
device nfet_01v8 M22 800 600 {D ibias_ota3 G pd S vss B vss} {W 0.42 L 0.5} {holds the output at vss in power-down}
device nfet_01v8 M23 1200 600 {D ibias_ota4 G pd S vss B vss} {W 0.42 L 0.5} {holds the output at vss in power-down}
device nfet_01v8 M24 1600 600 {D ibias_ota5 G pd S vss B vss} {W 0.42 L 0.5} {holds the output at vss in power-down}
device nfet_01v8 M25 2000 600 {D ibias_vcm G pd S vss B vss} {W 0.42 L 0.5} {holds the output at vss in power-down}
device nfet_01v8 M26 2400 600 {D ibias_comp G pd S vss B vss} {W 0.42 L 0.5} {holds the output at vss in power-down}

# power-down
device inv_1 x1 0 900 {A pd Y pd_b} {} {pd complement}
device pfet_01v8 M30 400 900 {D pgate G pd_b S vdd B vdd} {W 0.42 L 0.5} {pulls the pmos gates to vdd in power-down}
device nfet_01v8 M31 800 900 {D ngate G pd S vss B vss} {W 0.42 L 0.5} {pulls the nmos gates to vss in power-down}

# start-up
device pfet_01v8 M40 0 1200 {D pull_1 G pd S vdd B vdd} {W 0.42 L 8} {weak pull-up of start, off in power-down}
device pfet_01v8 M44 400 1200 {D pull_2 G pd S pull_1 B vdd} {W 0.42 L 8} {stacked with m40 to keep the pull-up near 0.3 ua}
device pfet_01v8 M45 800 1200 {D pull_3 G pd S pull_2 B vdd} {W 0.42 L 8} {stacked with m40}
device pfet_01v8 M46 1200 1200 {D start G pd S pull_3 B vdd} {W 0.42 L 8} {stacked with m40}
device nfet_01v8 M41 1600 1200 {D start G ngate S vss B vss} {W 16 L 2 nf 8} {eight units of m3, overrides the pull-up once the core conducts}
device nfet_01v8 M42 2000 1200 {D start G pd S vss B vss} {W 0.42 L 0.5} {keeps start low in power-down}
device nfet_01v8 M43 2400 1200 {D pgate G start S ngate B vss} {W 0.42 L 1} {injects current from the pmos diode into the nmos diode}

# current detector
device nfet_01v8 M53 0 1500 {D mirror G ngate S vss B vss} {W 2 L 2} {one unit of m3, so the detector is a function of ngate alone}
device pfet_01v8 M50 400 1500 {D mirror G mirror S vdd B vdd} {W 4 L 2} {pmos diode of the detector, regular vt so the detector starves, and reads low, at low vdd}
device pfet_01v8 M54 800 1500 {D sense G mirror S vdd B vdd} {W 4 L 2} {copy of m53 into sense}
device nfet_01v8 M51 1200 1500 {D sense G ngate S detect B vss} {W 16 L 2 nf 8} {replica of m4}
device res_high_po R2 1600 1500 {P detect M vss B vss} {W 1 L 322} {r1 and 15 percent more, m51 sinks less than m54 above about 85 percent}
device nfet_01v8 M52 2000 1500 {D sense G pd S vss B vss} {W 0.42 L 0.5} {keeps sense low in power-down}
device nfet_01v8 M55 2400 1500 {D sense G start S vss B vss} {W 0.42 L 0.5} {holds sense low while the start-up injects, against coupling from ngate}
device inv_1 x2 2800 1500 {A sense Y sense_b} {} {threshold of the detector}
device inv_1 x3 3200 1500 {A sense_b Y bias_ok} {} {output buffer}
