v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 800 0 0 1 {name=p1 lab=inp}
C {devices/ipin.sym} 140 0 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 1560 -50 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 1780 200 0 0 {name=p4 lab=rst}
C {devices/ipin.sym} 2220 200 0 1 {name=p5 lab=rstb}
C {devices/ipin.sym} 1700 -175 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} 60 100 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} 200 -360 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} 60 210 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 1 {name=M0
W=3
L=3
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
C {sky130_fd_pr/nfet_01v8.sym} 480 150 0 0 {name=M5
W=18
L=3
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=M7
W=66
L=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1
W=120
L=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 1 {name=M2
W=120
L=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -300 0 1 {name=M3
W=51
L=3.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -300 0 0 {name=M4
W=51
L=3.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=M6
W=160
L=1.5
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
C {sky130_fd_pr/res_high_po.sym} 1060 -50 0 0 {name=R1
W=0.35
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 30 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 30 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=M8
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
C {sky130_fd_pr/pfet_01v8.sym} 2100 -250 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -100 0 0 {name=M10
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=M11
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=M12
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=M13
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 200 0 1 {name=M14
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
T {input pair} 60 -150 0 0 0.3 0.3 {}
T {mirror load} 60 -440 0 0 0.3 0.3 {}
T {second stage and compensation} 1000 -440 0 0 0.3 0.3 {}
T {bias mirror} 60 260 0 0 0.3 0.3 {}
T {mirror load at the current
density of m6, which cancels
the systematic offset, l of
3.5 for matching, not more,
since its pole sets the margin} -130 -330 0 0 0.2 0.2 {}
T {mirror load at the current
density of m6, which cancels
the systematic offset, l of
3.5 for matching, not more,
since its pole sets the margin} 800 -340 0 0 0.2 0.2 {}
N 320 -300 320 -330 {lab=vdd}
N 680 -300 680 -330 {lab=vdd}
N 360 -300 500 -300 {lab=mirror}
N 500 -300 640 -300 {lab=mirror}
N 500 -300 500 -240 {lab=mirror}
N 320 -240 500 -240 {lab=mirror}
N 320 -270 320 -240 {lab=mirror}
N 320 -240 320 -30 {lab=mirror}
T {input pair, lvt for headroom
at 0.81 v, area for 0.9 mv
offset sigma with the load} 60 -90 0 0 0.2 0.2 {}
T {input pair, lvt for headroom
at 0.81 v, area for 0.9 mv
offset sigma with the load} 740 30 0 0 0.2 0.2 {}
N 140 0 280 0 {lab=inn}
N 720 0 800 0 {lab=inp}
C {devices/lab_pin.sym} 320 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 0 0 0 {name=l2 sig_type=std_logic lab=vss}
N 680 -270 680 -150 {lab=first}
N 680 -150 680 -30 {lab=first}
N 320 30 320 60 {lab=tail}
N 320 60 500 60 {lab=tail}
N 500 60 680 60 {lab=tail}
N 680 60 680 30 {lab=tail}
N 500 60 500 120 {lab=tail}
T {reference diode,
1 ua, mirror l
for matching} -130 130 0 0 0.2 0.2 {}
T {tail, 6 x reference} 620 140 0 0 0.2 0.2 {}
N 220 150 300 150 {lab=ibias}
N 300 150 460 150 {lab=ibias}
N 300 150 300 100 {lab=ibias}
N 180 100 300 100 {lab=ibias}
N 180 100 180 120 {lab=ibias}
N 60 100 180 100 {lab=ibias}
N 180 150 180 180 {lab=vss}
N 500 150 500 180 {lab=vss}
T {second stage, wide for swing
to vdd-0.21 v at ss_hot} 1520 -330 0 0 0.2 0.2 {}
T {output sink, 22 x reference,
vdsat below 0.15 v for swing} 1520 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l3 sig_type=std_logic lab=ibias}
N 680 -150 1060 -150 {lab=first}
N 1060 -150 1060 -300 {lab=first}
N 1060 -300 1380 -300 {lab=first}
N 1420 -300 1420 -330 {lab=vdd}
N 1420 150 1420 180 {lab=vss}
N 1420 -270 1420 -50 {lab=out}
N 1420 -50 1420 60 {lab=out}
N 1420 60 1420 120 {lab=out}
N 1420 -50 1560 -50 {lab=out}
T {nulling resistor, about 12k,
zero in the left half plane
over all loads} 860 -120 0 0 0.2 0.2 {}
T {miller capacitor,
bottom plate on out} 1080 100 0 0 0.2 0.2 {}
T {miller capacitor,
bottom plate on out} 1230 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1040 -50 0 0 {name=l4 sig_type=std_logic lab=vss}
N 1060 -150 1060 -80 {lab=first}
N 1060 -20 1060 0 {lab=zero}
N 1060 0 1140 0 {lab=zero}
N 1140 0 1280 0 {lab=zero}
N 1140 60 1280 60 {lab=out}
N 1280 60 1420 60 {lab=out}
N 200 -360 320 -360 {lab=vdd}
N 320 -360 680 -360 {lab=vdd}
N 680 -360 1420 -360 {lab=vdd}
N 320 -330 320 -360 {lab=vdd}
N 680 -330 680 -360 {lab=vdd}
N 1420 -330 1420 -360 {lab=vdd}
N 60 210 180 210 {lab=vss}
N 180 210 500 210 {lab=vss}
N 500 210 1420 210 {lab=vss}
N 180 180 180 210 {lab=vss}
N 500 180 500 210 {lab=vss}
N 1420 180 1420 210 {lab=vss}
T {power-down} 1700 -440 0 0 0.3 0.3 {}
T {pd inverter} 1940 -260 0 0 0.2 0.2 {}
T {pd inverter} 1940 -110 0 0 0.2 0.2 {}
N 1700 -175 1740 -175 {lab=pd}
N 1740 -250 1740 -175 {lab=pd}
N 1740 -175 1740 -100 {lab=pd}
N 1740 -250 1780 -250 {lab=pd}
N 1740 -100 1780 -100 {lab=pd}
N 1820 -220 1820 -175 {lab=pdb}
N 1820 -175 1820 -130 {lab=pdb}
N 1820 -175 1900 -175 {lab=pdb}
C {devices/lab_pin.sym} 1900 -175 0 1 {name=l5 sig_type=std_logic lab=pdb}
N 1820 -250 1820 -280 {lab=vdd}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 1820 -100 1820 -70 {lab=vss}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
T {power-down, second
stage gate to vdd} 2240 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -220 0 1 {name=l8 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l9 sig_type=std_logic lab=pdb}
N 2120 -250 2120 -280 {lab=vdd}
C {devices/lab_pin.sym} 2120 -280 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {power-down, mirror
gates to vss} 2240 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l11 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l12 sig_type=std_logic lab=pd}
N 2120 -100 2120 -70 {lab=vss}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l13 sig_type=std_logic lab=vss}
T {power-down,
holds out at vss} 2640 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l15 sig_type=std_logic lab=pd}
N 2520 -100 2520 -70 {lab=vss}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l16 sig_type=std_logic lab=vss}
T {reset switch} 1700 60 0 0 0.3 0.3 {}
T {reset switch, same
size as tgate} 1920 220 0 0 0.2 0.2 {}
T {reset switch, same
size as tgate} 2260 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 170 0 0 {name=l20 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2180 230 0 0 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -240 0 1 {name=l23 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 680 -150 0 1 {name=l24 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 500 60 0 1 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l26 sig_type=std_logic lab=zero}
