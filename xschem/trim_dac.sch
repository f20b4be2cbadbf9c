v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase complements} -60 -96 0 0 0.3 0.3 {}
T {positive node: vtp while sampling, vtn on transfer} -60 204 0 0 0.3 0.3 {}
T {negative node: vtn while sampling, vtp on transfer} -60 504 0 0 0.3 0.3 {}
T {shared right plates, opened early} -60 804 0 0 0.3 0.3 {}
T {bit 0, 1 units, on the positive node when set} -60 1104 0 0 0.3 0.3 {}
T {bit 1, 2 units, on the positive node when set} -60 1404 0 0 0.3 0.3 {}
T {bit 2, 4 units, on the positive node when set} -60 1704 0 0 0.3 0.3 {}
T {bit 3, 8 units, on the positive node when set} -60 2004 0 0 0.3 0.3 {}
T {bit 4, 16 units, on the positive node when set} -60 2304 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=trim0}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=trim1}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=trim2}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=trim3}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=trim4}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=p2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=p1e}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=p1eb}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=p2ev}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=p2evb}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=clear}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=clearb}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vtp}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=vtn}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=vcm}
C {devices/iopin.sym} -400 640 0 0 {name=p17 lab=sum}
C {devices/iopin.sym} -400 680 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -400 720 0 0 {name=p19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1n
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {p1 complement for the reference switches} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MI1p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {p1 complement for the reference switches} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MI2n
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {p2 complement for the reference switches} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MI2p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l13 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {p2 complement for the reference switches} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MA1n
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=vtp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {vtp onto the positive node in p2, n side as the tgate cell} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MA1p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 330 0 1 {name=l21 sig_type=std_logic lab=vtp}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 320 270 0 1 {name=l23 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 320 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {vtp onto the positive node in p2, p side as the tgate cell} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 0 {name=MA2n
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 270 0 1 {name=l25 sig_type=std_logic lab=vtn}
C {devices/lab_pin.sym} 680 300 0 0 {name=l26 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 720 330 0 1 {name=l27 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 720 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {vtn onto the positive node in p1, n side as the tgate cell} 640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MA2p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l29 sig_type=std_logic lab=vtn}
C {devices/lab_pin.sym} 980 300 0 0 {name=l30 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l31 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {vtn onto the positive node in p1, p side as the tgate cell} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=MA3n
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l33 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l34 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l35 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {positive node on vcm in power-down, n side as the tgate cell} 1340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 300 0 0 {name=MA3p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l37 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l38 sig_type=std_logic lab=clearb}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l39 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {positive node on vcm in power-down, p side as the tgate cell} 1640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MB1n
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 sig_type=std_logic lab=vtn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {vtn onto the negative node in p2, n side as the tgate cell} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MB1p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 630 0 1 {name=l45 sig_type=std_logic lab=vtn}
C {devices/lab_pin.sym} 280 600 0 0 {name=l46 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 320 570 0 1 {name=l47 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 320 600 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {vtn onto the negative node in p2, p side as the tgate cell} 240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=MB2n
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 570 0 1 {name=l49 sig_type=std_logic lab=vtp}
C {devices/lab_pin.sym} 680 600 0 0 {name=l50 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 720 630 0 1 {name=l51 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 720 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {vtp onto the negative node in p1, n side as the tgate cell} 640 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=MB2p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l53 sig_type=std_logic lab=vtp}
C {devices/lab_pin.sym} 980 600 0 0 {name=l54 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l55 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {vtp onto the negative node in p1, p side as the tgate cell} 940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MB3n
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l57 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l58 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l59 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {negative node on vcm in power-down, n side as the tgate cell} 1340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 600 0 0 {name=MB3p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l61 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l62 sig_type=std_logic lab=clearb}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l63 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {negative node on vcm in power-down, p side as the tgate cell} 1640 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MR1n
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 0 1 {name=l65 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} -20 900 0 0 {name=l66 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 20 930 0 1 {name=l67 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 20 900 0 1 {name=l68 sig_type=std_logic lab=vss}
T {right plates onto the summing node in p1e, n side as the tgate cell} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MR1p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 930 0 1 {name=l69 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 280 900 0 0 {name=l70 sig_type=std_logic lab=p1eb}
C {devices/lab_pin.sym} 320 870 0 1 {name=l71 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 320 900 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {right plates onto the summing node in p1e, p side as the tgate cell} 240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 900 0 0 {name=MR2n
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 870 0 1 {name=l73 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 680 900 0 0 {name=l74 sig_type=std_logic lab=p2ev}
C {devices/lab_pin.sym} 720 930 0 1 {name=l75 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 720 900 0 1 {name=l76 sig_type=std_logic lab=vss}
T {right plates on vcm in p2ev and power-down, n side as the tgate cell} 640 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 900 0 0 {name=MR2p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l77 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 980 900 0 0 {name=l78 sig_type=std_logic lab=p2evb}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l79 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {right plates on vcm in p2ev and power-down, p side as the tgate cell} 940 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MI3n
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l81 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l82 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {trim0 complement, static} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MI3p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l85 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l86 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {trim0 complement, static} 240 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1200 0 0 {name=MS0setn
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l89 sig_type=std_logic lab=left0}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l90 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l91 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {static, bit 0 set, n side as the tgate cell} 640 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=MS0setp
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l93 sig_type=std_logic lab=left0}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l94 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l95 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {static, bit 0 set, p side as the tgate cell} 940 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=MS0clearn
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l97 sig_type=std_logic lab=left0}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l98 sig_type=std_logic lab=trim0_b}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l99 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {static, bit 0 clear, n side as the tgate cell} 1340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1200 0 0 {name=MS0clearp
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l101 sig_type=std_logic lab=left0}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l102 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1720 1170 0 1 {name=l103 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 1720 1200 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {static, bit 0 clear, p side as the tgate cell} 1640 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1200 0 0 {name=C0_0 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=l105 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=l106 sig_type=std_logic lab=left0}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2040 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MI4n
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l107 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l108 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l110 sig_type=std_logic lab=vss}
T {trim1 complement, static} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MI4p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l111 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l112 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {trim1 complement, static} 240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1500 0 0 {name=MS1setn
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l115 sig_type=std_logic lab=left1}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l116 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l117 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l118 sig_type=std_logic lab=vss}
T {static, bit 1 set, n side as the tgate cell} 640 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1500 0 0 {name=MS1setp
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l119 sig_type=std_logic lab=left1}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l120 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l121 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {static, bit 1 set, p side as the tgate cell} 940 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1500 0 0 {name=MS1clearn
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l123 sig_type=std_logic lab=left1}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l124 sig_type=std_logic lab=trim1_b}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l125 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l126 sig_type=std_logic lab=vss}
T {static, bit 1 clear, n side as the tgate cell} 1340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1500 0 0 {name=MS1clearp
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1530 0 1 {name=l127 sig_type=std_logic lab=left1}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l128 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l129 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 1720 1500 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {static, bit 1 clear, p side as the tgate cell} 1640 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1500 0 0 {name=C1_0 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1470 0 1 {name=l131 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2100 1530 0 1 {name=l132 sig_type=std_logic lab=left1}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2040 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1500 0 0 {name=C1_1 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1470 0 1 {name=l133 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2300 1530 0 1 {name=l134 sig_type=std_logic lab=left1}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MI5n
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l135 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l136 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l138 sig_type=std_logic lab=vss}
T {trim2 complement, static} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=MI5p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l139 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l140 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {trim2 complement, static} 240 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1800 0 0 {name=MS2setn
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l143 sig_type=std_logic lab=left2}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l144 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l145 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l146 sig_type=std_logic lab=vss}
T {static, bit 2 set, n side as the tgate cell} 640 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1800 0 0 {name=MS2setp
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l147 sig_type=std_logic lab=left2}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l148 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l149 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {static, bit 2 set, p side as the tgate cell} 940 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1800 0 0 {name=MS2clearn
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l151 sig_type=std_logic lab=left2}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l152 sig_type=std_logic lab=trim2_b}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l153 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l154 sig_type=std_logic lab=vss}
T {static, bit 2 clear, n side as the tgate cell} 1340 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1800 0 0 {name=MS2clearp
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1830 0 1 {name=l155 sig_type=std_logic lab=left2}
C {devices/lab_pin.sym} 1680 1800 0 0 {name=l156 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1720 1770 0 1 {name=l157 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 1720 1800 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {static, bit 2 clear, p side as the tgate cell} 1640 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1800 0 0 {name=C2_0 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1770 0 1 {name=l159 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2100 1830 0 1 {name=l160 sig_type=std_logic lab=left2}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2040 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1800 0 0 {name=C2_1 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1770 0 1 {name=l161 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2300 1830 0 1 {name=l162 sig_type=std_logic lab=left2}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2240 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1800 0 0 {name=C2_2 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1770 0 1 {name=l163 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2500 1830 0 1 {name=l164 sig_type=std_logic lab=left2}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2440 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1800 0 0 {name=C2_3 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1770 0 1 {name=l165 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2700 1830 0 1 {name=l166 sig_type=std_logic lab=left2}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2640 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MI6n
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l167 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l168 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l170 sig_type=std_logic lab=vss}
T {trim3 complement, static} -60 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2100 0 0 {name=MI6p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2130 0 1 {name=l171 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l172 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 320 2070 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 2100 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {trim3 complement, static} 240 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2100 0 0 {name=MS3setn
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 2070 0 1 {name=l175 sig_type=std_logic lab=left3}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l176 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 720 2130 0 1 {name=l177 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 720 2100 0 1 {name=l178 sig_type=std_logic lab=vss}
T {static, bit 3 set, n side as the tgate cell} 640 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2100 0 0 {name=MS3setp
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 2130 0 1 {name=l179 sig_type=std_logic lab=left3}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l180 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 1020 2070 0 1 {name=l181 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 1020 2100 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {static, bit 3 set, p side as the tgate cell} 940 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2100 0 0 {name=MS3clearn
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 2070 0 1 {name=l183 sig_type=std_logic lab=left3}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l184 sig_type=std_logic lab=trim3_b}
C {devices/lab_pin.sym} 1420 2130 0 1 {name=l185 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 1420 2100 0 1 {name=l186 sig_type=std_logic lab=vss}
T {static, bit 3 clear, n side as the tgate cell} 1340 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2100 0 0 {name=MS3clearp
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 2130 0 1 {name=l187 sig_type=std_logic lab=left3}
C {devices/lab_pin.sym} 1680 2100 0 0 {name=l188 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1720 2070 0 1 {name=l189 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 1720 2100 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {static, bit 3 clear, p side as the tgate cell} 1640 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2100 0 0 {name=C3_0 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2070 0 1 {name=l191 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2100 2130 0 1 {name=l192 sig_type=std_logic lab=left3}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2040 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 2100 0 0 {name=C3_1 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 2070 0 1 {name=l193 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2300 2130 0 1 {name=l194 sig_type=std_logic lab=left3}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2240 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 2100 0 0 {name=C3_2 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 2070 0 1 {name=l195 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2500 2130 0 1 {name=l196 sig_type=std_logic lab=left3}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2440 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2100 0 0 {name=C3_3 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 2070 0 1 {name=l197 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2700 2130 0 1 {name=l198 sig_type=std_logic lab=left3}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2640 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 2100 0 0 {name=C3_4 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 2070 0 1 {name=l199 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2900 2130 0 1 {name=l200 sig_type=std_logic lab=left3}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2840 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 2100 0 0 {name=C3_5 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 2070 0 1 {name=l201 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 3100 2130 0 1 {name=l202 sig_type=std_logic lab=left3}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 3040 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 2100 0 0 {name=C3_6 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 2070 0 1 {name=l203 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 3300 2130 0 1 {name=l204 sig_type=std_logic lab=left3}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 3240 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 2100 0 0 {name=C3_7 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 2070 0 1 {name=l205 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 3500 2130 0 1 {name=l206 sig_type=std_logic lab=left3}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 3440 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MI7n
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l207 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l208 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l210 sig_type=std_logic lab=vss}
T {trim4 complement, static} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2400 0 0 {name=MI7p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l211 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l212 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {trim4 complement, static} 240 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2400 0 0 {name=MS4setn
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l215 sig_type=std_logic lab=left4}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l216 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 720 2430 0 1 {name=l217 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 720 2400 0 1 {name=l218 sig_type=std_logic lab=vss}
T {static, bit 4 set, n side as the tgate cell} 640 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2400 0 0 {name=MS4setp
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=l219 sig_type=std_logic lab=left4}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l220 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 1020 2370 0 1 {name=l221 sig_type=std_logic lab=positive}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l222 sig_type=std_logic lab=vdd}
T {static, bit 4 set, p side as the tgate cell} 940 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2400 0 0 {name=MS4clearn
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l223 sig_type=std_logic lab=left4}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l224 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=l225 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=l226 sig_type=std_logic lab=vss}
T {static, bit 4 clear, n side as the tgate cell} 1340 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2400 0 0 {name=MS4clearp
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 2430 0 1 {name=l227 sig_type=std_logic lab=left4}
C {devices/lab_pin.sym} 1680 2400 0 0 {name=l228 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1720 2370 0 1 {name=l229 sig_type=std_logic lab=negative}
C {devices/lab_pin.sym} 1720 2400 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {static, bit 4 clear, p side as the tgate cell} 1640 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2400 0 0 {name=C4_0 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2370 0 1 {name=l231 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2100 2430 0 1 {name=l232 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2040 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 2400 0 0 {name=C4_1 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 2370 0 1 {name=l233 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2300 2430 0 1 {name=l234 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2240 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 2400 0 0 {name=C4_2 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 2370 0 1 {name=l235 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2500 2430 0 1 {name=l236 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2440 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2400 0 0 {name=C4_3 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 2370 0 1 {name=l237 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2700 2430 0 1 {name=l238 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2640 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 2400 0 0 {name=C4_4 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 2370 0 1 {name=l239 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 2900 2430 0 1 {name=l240 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 2840 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 2400 0 0 {name=C4_5 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 2370 0 1 {name=l241 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 3100 2430 0 1 {name=l242 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 3040 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 2400 0 0 {name=C4_6 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 2370 0 1 {name=l243 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 3300 2430 0 1 {name=l244 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 3240 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 2400 0 0 {name=C4_7 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 2370 0 1 {name=l245 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 3500 2430 0 1 {name=l246 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 3440 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 2400 0 0 {name=C4_8 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 2370 0 1 {name=l247 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 3700 2430 0 1 {name=l248 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 3640 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 2400 0 0 {name=C4_9 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 2370 0 1 {name=l249 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 3900 2430 0 1 {name=l250 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 3840 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 2400 0 0 {name=C4_10 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4100 2370 0 1 {name=l251 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 4100 2430 0 1 {name=l252 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 4040 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 2400 0 0 {name=C4_11 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4300 2370 0 1 {name=l253 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 4300 2430 0 1 {name=l254 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 4240 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 2400 0 0 {name=C4_12 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 2370 0 1 {name=l255 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 4500 2430 0 1 {name=l256 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 4440 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 2400 0 0 {name=C4_13 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4700 2370 0 1 {name=l257 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 4700 2430 0 1 {name=l258 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 4640 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 2400 0 0 {name=C4_14 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 2370 0 1 {name=l259 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 4900 2430 0 1 {name=l260 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 4840 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 2400 0 0 {name=C4_15 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 2370 0 1 {name=l261 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 5100 2430 0 1 {name=l262 sig_type=std_logic lab=left4}
T {unit of 57 ff, a 2 mv step at out with vt of 12.96 mv} 5040 2450 0 0 0.2 0.2 {}
