port iopin a
port iopin b
port ipin c
port ipin cb
port iopin vdd
port iopin vss

device nfet_01v8_lvt M1 0 0 {D a G c S b B vss} {W 1.5 L 0.15} {n side, minimum l, w for ron below 10k at ss_cold}
device pfet_01v8_lvt M2 300 0 {D a G cb S b B vdd} {W 4 L 0.35} {p side, lvt minimum l, w sets the mid-rail ron}
