v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 120 -300 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} 700 100 0 0 {name=p2 lab=ibias}
C {devices/opin.sym} 1400 -150 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} 560 -120 0 0 {name=p4 lab=vtp}
C {devices/opin.sym} 560 120 0 0 {name=p5 lab=vtn}
C {devices/iopin.sym} 100 -380 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} 100 400 0 1 {name=p7 lab=vss}
C {sky130_stdcells/inv_1.sym} 1600 -300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M20
W=16
L=0.15
nf=4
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
C {sky130_fd_pr/res_high_po.sym} 220 -180 0 0 {name=R1
W=1
L=339.4
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 -60 0 0 {name=R2
W=4
L=17.65
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 60 0 0 {name=R3
W=4
L=17.65
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 180 0 0 {name=R4
W=1
L=339.4
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M21
W=4
L=0.15
nf=2 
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -90 0 0 {name=C1 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 150 0 0 {name=C2 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 30 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 1 {name=M1
W=2
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1030 150 0 0 {name=M2
W=16
L=2
nf=8 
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 0 0 0 {name=M3
W=8
L=1
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 0 0 1 {name=M4
W=8
L=1
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 1 {name=M5
W=4
L=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M6
W=4
L=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M7
W=0.42
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=M8
W=0.42
L=0.5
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
T {divider} -120 -480 0 0 0.3 0.3 {}
T {buffer} 540 -480 0 0 0.3 0.3 {}
T {power-down} 1500 -480 0 0 0.3 0.3 {}
T {series switch, wide so
its ron stays near
that of m21} 330 -340 0 0 0.2 0.2 {}
T {upper half less vt,
about 110 kohm} -120 -200 0 0 0.2 0.2 {}
T {vt segment, 0.0068 of the
string for a trim step at out
of 2.06 to 2.43 mv with integ1
extracted, w=4 for matching} -120 -80 0 0 0.2 0.2 {}
T {vt segment, same as r2} -120 50 0 0 0.2 0.2 {}
T {lower half less vt,
same as r1} -120 160 0 0 0.2 0.2 {}
T {series switch, opens the
string in power-down} 330 280 0 0 0.2 0.2 {}
T {about 4 pf, holds vtp
against the dac charge} 440 -45 0 0 0.2 0.2 {}
T {about 2 pf, filters
the buffer input} 440 70 0 0 0.2 0.2 {}
T {about 4 pf, holds vtn
against the dac charge} 440 195 0 0 0.2 0.2 {}
N 120 -300 180 -300 {lab=pd}
N 220 -300 220 -330 {lab=vdd}
N 220 -330 220 -380 {lab=vdd}
N 220 -270 220 -240 {lab=top}
N 220 -240 220 -210 {lab=top}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l1 sig_type=std_logic lab=top}
N 220 -150 220 -120 {lab=vtp}
N 220 -120 220 -90 {lab=vtp}
N 220 -120 400 -120 {lab=vtp}
N 400 -120 560 -120 {lab=vtp}
N 220 -30 220 0 {lab=mid}
N 220 0 220 30 {lab=mid}
N 220 0 400 0 {lab=mid}
N 400 0 620 0 {lab=mid}
N 620 0 840 0 {lab=mid}
C {devices/lab_pin.sym} 620 0 0 1 {name=l2 sig_type=std_logic lab=mid}
N 220 90 220 120 {lab=vtn}
N 220 120 220 150 {lab=vtn}
N 220 120 400 120 {lab=vtn}
N 400 120 560 120 {lab=vtn}
N 220 210 220 240 {lab=bottom}
N 220 240 220 270 {lab=bottom}
C {devices/lab_pin.sym} 220 240 0 1 {name=l3 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 180 300 0 0 {name=l4 sig_type=std_logic lab=pd_b}
N 220 300 220 330 {lab=vss}
N 220 330 220 400 {lab=vss}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 60 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 180 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 180 0 1 {name=l11 sig_type=std_logic lab=vss}
T {consumer diode for the
1 ua from bias} 540 140 0 0 0.2 0.2 {}
T {tail, eight units of m1
for gm against the
switched load} 1180 130 0 0 0.2 0.2 {}
T {non-inverting input, lvt
for headroom at 0.81 v} 600 -60 0 0 0.2 0.2 {}
T {inverting input, tied
to the output} 1330 -20 0 0 0.2 0.2 {}
T {mirror load, long for gain} 600 -320 0 0 0.2 0.2 {}
T {mirror load, drives vcm} 1350 -320 0 0 0.2 0.2 {}
N 920 -300 1050 -300 {lab=mirror}
N 1050 -300 1180 -300 {lab=mirror}
N 1050 -300 1050 -220 {lab=mirror}
N 880 -220 1050 -220 {lab=mirror}
N 880 -270 880 -220 {lab=mirror}
N 880 -220 880 -30 {lab=mirror}
C {devices/lab_pin.sym} 1050 -220 0 1 {name=l12 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 880 0 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l14 sig_type=std_logic lab=vss}
N 1220 -270 1220 -150 {lab=vcm}
N 1220 -150 1220 -30 {lab=vcm}
N 1220 -150 1300 -150 {lab=vcm}
N 1300 -150 1400 -150 {lab=vcm}
N 1300 -150 1300 0 {lab=vcm}
N 1300 0 1260 0 {lab=vcm}
N 880 30 880 60 {lab=tail}
N 880 60 1050 60 {lab=tail}
N 1050 60 1220 60 {lab=tail}
N 1220 60 1220 30 {lab=tail}
N 1050 60 1050 120 {lab=tail}
C {devices/lab_pin.sym} 1050 60 0 1 {name=l15 sig_type=std_logic lab=tail}
N 820 150 900 150 {lab=ibias}
N 900 150 1010 150 {lab=ibias}
N 900 150 900 100 {lab=ibias}
N 780 100 900 100 {lab=ibias}
N 780 100 780 120 {lab=ibias}
N 700 100 780 100 {lab=ibias}
N 780 150 780 180 {lab=vss}
N 1050 150 1050 180 {lab=vss}
N 780 180 780 400 {lab=vss}
N 1050 180 1050 400 {lab=vss}
N 880 -300 880 -330 {lab=vdd}
N 1220 -300 1220 -330 {lab=vdd}
N 880 -330 880 -380 {lab=vdd}
N 1220 -330 1220 -380 {lab=vdd}
N 100 -380 220 -380 {lab=vdd}
N 220 -380 880 -380 {lab=vdd}
N 880 -380 1220 -380 {lab=vdd}
N 100 400 220 400 {lab=vss}
N 220 400 780 400 {lab=vss}
N 780 400 1050 400 {lab=vss}
T {pd complement} 1540 -260 0 0 0.2 0.2 {}
T {holds the load off in
power-down, vcm floats} 2030 -320 0 0 0.2 0.2 {}
T {holds the tail off
in power-down} 2030 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 -300 0 0 {name=l16 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1640 -300 0 1 {name=l17 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l18 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l19 sig_type=std_logic lab=pd_b}
N 1920 -300 1920 -330 {lab=vdd}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l21 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l22 sig_type=std_logic lab=pd}
N 1920 100 1920 130 {lab=vss}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 320 0 0 {name=C4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l40 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1300 350 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 320 0 0 {name=C5 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 290 0 1 {name=l42 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1400 350 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 320 0 0 {name=C6 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l44 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1500 350 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 320 0 0 {name=C7 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 290 0 1 {name=l46 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1600 350 0 1 {name=l47 sig_type=std_logic lab=vss}
T {decoupling} 1300 200 0 0 0.3 0.3 {}
T {about 20 pf in four, holds vcm
at the otas' crossover near 2 mhz,
where the buffer no longer does,
and no more, so that vcm still
slews back from a rail before
the earliest release} 1300 380 0 0 0.2 0.2 {}
