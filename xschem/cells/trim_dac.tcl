port ipin trim0
port ipin trim1
port ipin trim2
port ipin trim3
port ipin trim4
port ipin p1
port ipin p2
port ipin p1e
port ipin p1eb
port ipin p2ev
port ipin p2evb
port ipin clear
port ipin clearb
port iopin vtp
port iopin vtn
port iopin vcm
port iopin sum
port iopin vdd
port iopin vss

# phase complements
device nfet_01v8 MI1n 0 0 {D p1b G p1 S vss B vss} {W 0.42 L 0.15} {p1 complement for the reference switches}
device pfet_01v8 MI1p 300 0 {D p1b G p1 S vdd B vdd} {W 0.84 L 0.15} {p1 complement for the reference switches}
device nfet_01v8 MI2n 700 0 {D p2b G p2 S vss B vss} {W 0.42 L 0.15} {p2 complement for the reference switches}
device pfet_01v8 MI2p 1000 0 {D p2b G p2 S vdd B vdd} {W 0.84 L 0.15} {p2 complement for the reference switches}

# positive node: vtp while sampling, vtn on transfer
device nfet_01v8_lvt MA1n 0 300 {D vtp G p2 S positive B vss} {W 1.5 L 0.15} {vtp onto the positive node in p2, n side as the tgate cell}
device pfet_01v8_lvt MA1p 300 300 {D vtp G p2b S positive B vdd} {W 4 L 0.35} {vtp onto the positive node in p2, p side as the tgate cell}
device nfet_01v8_lvt MA2n 700 300 {D vtn G p1 S positive B vss} {W 1.5 L 0.15} {vtn onto the positive node in p1, n side as the tgate cell}
device pfet_01v8_lvt MA2p 1000 300 {D vtn G p1b S positive B vdd} {W 4 L 0.35} {vtn onto the positive node in p1, p side as the tgate cell}
device nfet_01v8_lvt MA3n 1400 300 {D vcm G clear S positive B vss} {W 1.5 L 0.15} {positive node on vcm in power-down, n side as the tgate cell}
device pfet_01v8_lvt MA3p 1700 300 {D vcm G clearb S positive B vdd} {W 4 L 0.35} {positive node on vcm in power-down, p side as the tgate cell}

# negative node: vtn while sampling, vtp on transfer
device nfet_01v8_lvt MB1n 0 600 {D vtn G p2 S negative B vss} {W 1.5 L 0.15} {vtn onto the negative node in p2, n side as the tgate cell}
device pfet_01v8_lvt MB1p 300 600 {D vtn G p2b S negative B vdd} {W 4 L 0.35} {vtn onto the negative node in p2, p side as the tgate cell}
device nfet_01v8_lvt MB2n 700 600 {D vtp G p1 S negative B vss} {W 1.5 L 0.15} {vtp onto the negative node in p1, n side as the tgate cell}
device pfet_01v8_lvt MB2p 1000 600 {D vtp G p1b S negative B vdd} {W 4 L 0.35} {vtp onto the negative node in p1, p side as the tgate cell}
device nfet_01v8_lvt MB3n 1400 600 {D vcm G clear S negative B vss} {W 1.5 L 0.15} {negative node on vcm in power-down, n side as the tgate cell}
device pfet_01v8_lvt MB3p 1700 600 {D vcm G clearb S negative B vdd} {W 4 L 0.35} {negative node on vcm in power-down, p side as the tgate cell}

# shared right plates, opened early
device nfet_01v8_lvt MR1n 0 900 {D right G p1e S sum B vss} {W 1.5 L 0.15} {right plates onto the summing node in p1e, n side as the tgate cell}
device pfet_01v8_lvt MR1p 300 900 {D right G p1eb S sum B vdd} {W 4 L 0.35} {right plates onto the summing node in p1e, p side as the tgate cell}
device nfet_01v8_lvt MR2n 700 900 {D right G p2ev S vcm B vss} {W 1.5 L 0.15} {right plates on vcm in p2ev and power-down, n side as the tgate cell}
device pfet_01v8_lvt MR2p 1000 900 {D right G p2evb S vcm B vdd} {W 4 L 0.35} {right plates on vcm in p2ev and power-down, p side as the tgate cell}

# bit 0, 1 units, on the positive node when set
device nfet_01v8 MI3n 0 1200 {D trim0_b G trim0 S vss B vss} {W 0.42 L 0.15} {trim0 complement, static}
device pfet_01v8 MI3p 300 1200 {D trim0_b G trim0 S vdd B vdd} {W 0.84 L 0.15} {trim0 complement, static}
device nfet_01v8_lvt MS0setn 700 1200 {D left0 G trim0 S positive B vss} {W 1.5 L 0.15} {static, bit 0 set, n side as the tgate cell}
device pfet_01v8_lvt MS0setp 1000 1200 {D left0 G trim0_b S positive B vdd} {W 4 L 0.35} {static, bit 0 set, p side as the tgate cell}
device nfet_01v8_lvt MS0clearn 1400 1200 {D left0 G trim0_b S negative B vss} {W 1.5 L 0.15} {static, bit 0 clear, n side as the tgate cell}
device pfet_01v8_lvt MS0clearp 1700 1200 {D left0 G trim0 S negative B vdd} {W 4 L 0.35} {static, bit 0 clear, p side as the tgate cell}
device cap_mim_m3_1 C0_0 2100 1200 {c0 right c1 left0} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}

# bit 1, 2 units, on the positive node when set
device nfet_01v8 MI4n 0 1500 {D trim1_b G trim1 S vss B vss} {W 0.42 L 0.15} {trim1 complement, static}
device pfet_01v8 MI4p 300 1500 {D trim1_b G trim1 S vdd B vdd} {W 0.84 L 0.15} {trim1 complement, static}
device nfet_01v8_lvt MS1setn 700 1500 {D left1 G trim1 S positive B vss} {W 1.5 L 0.15} {static, bit 1 set, n side as the tgate cell}
device pfet_01v8_lvt MS1setp 1000 1500 {D left1 G trim1_b S positive B vdd} {W 4 L 0.35} {static, bit 1 set, p side as the tgate cell}
device nfet_01v8_lvt MS1clearn 1400 1500 {D left1 G trim1_b S negative B vss} {W 1.5 L 0.15} {static, bit 1 clear, n side as the tgate cell}
device pfet_01v8_lvt MS1clearp 1700 1500 {D left1 G trim1 S negative B vdd} {W 4 L 0.35} {static, bit 1 clear, p side as the tgate cell}
device cap_mim_m3_1 C1_0 2100 1500 {c0 right c1 left1} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C1_1 2300 1500 {c0 right c1 left1} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}

# bit 2, 4 units, on the positive node when set
device nfet_01v8 MI5n 0 1800 {D trim2_b G trim2 S vss B vss} {W 0.42 L 0.15} {trim2 complement, static}
device pfet_01v8 MI5p 300 1800 {D trim2_b G trim2 S vdd B vdd} {W 0.84 L 0.15} {trim2 complement, static}
device nfet_01v8_lvt MS2setn 700 1800 {D left2 G trim2 S positive B vss} {W 1.5 L 0.15} {static, bit 2 set, n side as the tgate cell}
device pfet_01v8_lvt MS2setp 1000 1800 {D left2 G trim2_b S positive B vdd} {W 4 L 0.35} {static, bit 2 set, p side as the tgate cell}
device nfet_01v8_lvt MS2clearn 1400 1800 {D left2 G trim2_b S negative B vss} {W 1.5 L 0.15} {static, bit 2 clear, n side as the tgate cell}
device pfet_01v8_lvt MS2clearp 1700 1800 {D left2 G trim2 S negative B vdd} {W 4 L 0.35} {static, bit 2 clear, p side as the tgate cell}
device cap_mim_m3_1 C2_0 2100 1800 {c0 right c1 left2} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C2_1 2300 1800 {c0 right c1 left2} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C2_2 2500 1800 {c0 right c1 left2} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C2_3 2700 1800 {c0 right c1 left2} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}

# bit 3, 8 units, on the positive node when set
device nfet_01v8 MI6n 0 2100 {D trim3_b G trim3 S vss B vss} {W 0.42 L 0.15} {trim3 complement, static}
device pfet_01v8 MI6p 300 2100 {D trim3_b G trim3 S vdd B vdd} {W 0.84 L 0.15} {trim3 complement, static}
device nfet_01v8_lvt MS3setn 700 2100 {D left3 G trim3 S positive B vss} {W 1.5 L 0.15} {static, bit 3 set, n side as the tgate cell}
device pfet_01v8_lvt MS3setp 1000 2100 {D left3 G trim3_b S positive B vdd} {W 4 L 0.35} {static, bit 3 set, p side as the tgate cell}
device nfet_01v8_lvt MS3clearn 1400 2100 {D left3 G trim3_b S negative B vss} {W 1.5 L 0.15} {static, bit 3 clear, n side as the tgate cell}
device pfet_01v8_lvt MS3clearp 1700 2100 {D left3 G trim3 S negative B vdd} {W 4 L 0.35} {static, bit 3 clear, p side as the tgate cell}
device cap_mim_m3_1 C3_0 2100 2100 {c0 right c1 left3} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C3_1 2300 2100 {c0 right c1 left3} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C3_2 2500 2100 {c0 right c1 left3} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C3_3 2700 2100 {c0 right c1 left3} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C3_4 2900 2100 {c0 right c1 left3} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C3_5 3100 2100 {c0 right c1 left3} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C3_6 3300 2100 {c0 right c1 left3} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C3_7 3500 2100 {c0 right c1 left3} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}

# bit 4, 16 units, on the positive node when set
device nfet_01v8 MI7n 0 2400 {D trim4_b G trim4 S vss B vss} {W 0.42 L 0.15} {trim4 complement, static}
device pfet_01v8 MI7p 300 2400 {D trim4_b G trim4 S vdd B vdd} {W 0.84 L 0.15} {trim4 complement, static}
device nfet_01v8_lvt MS4setn 700 2400 {D left4 G trim4 S positive B vss} {W 1.5 L 0.15} {static, bit 4 set, n side as the tgate cell}
device pfet_01v8_lvt MS4setp 1000 2400 {D left4 G trim4_b S positive B vdd} {W 4 L 0.35} {static, bit 4 set, p side as the tgate cell}
device nfet_01v8_lvt MS4clearn 1400 2400 {D left4 G trim4_b S negative B vss} {W 1.5 L 0.15} {static, bit 4 clear, n side as the tgate cell}
device pfet_01v8_lvt MS4clearp 1700 2400 {D left4 G trim4 S negative B vdd} {W 4 L 0.35} {static, bit 4 clear, p side as the tgate cell}
device cap_mim_m3_1 C4_0 2100 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C4_1 2300 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C4_2 2500 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C4_3 2700 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C4_4 2900 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C4_5 3100 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C4_6 3300 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C4_7 3500 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C4_8 3700 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C4_9 3900 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C4_10 4100 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C4_11 4300 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C4_12 4500 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C4_13 4700 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C4_14 4900 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
device cap_mim_m3_1 C4_15 5100 2400 {c0 right c1 left4} {W 5.2 L 5.2} {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv}
