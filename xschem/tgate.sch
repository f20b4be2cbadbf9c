v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -80 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 560 80 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 100 0 0 0 {name=p3 lab=c}
C {devices/ipin.sym} 560 0 0 1 {name=p4 lab=cb}
C {devices/iopin.sym} 100 200 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 100 240 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 0 2 0 {name=M2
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
T {n side, minimum l, w for
ron below 10k at ss_cold} 100 110 0 0 0.2 0.2 {}
T {p side, lvt minimum l,
w sets the mid-rail ron} 380 110 0 0 0.2 0.2 {}
N 100 -80 220 -80 {lab=a}
N 220 -80 440 -80 {lab=a}
N 220 -80 220 -30 {lab=a}
N 440 -80 440 -30 {lab=a}
N 220 30 220 80 {lab=b}
N 220 80 440 80 {lab=b}
N 440 80 560 80 {lab=b}
N 440 30 440 80 {lab=b}
N 100 0 180 0 {lab=c}
N 480 0 560 0 {lab=cb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
