v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 200 -140 0 0 {name=p1 lab=pd}
C {devices/opin.sym} 2400 -100 0 0 {name=p2 lab=ibias_ota1}
C {devices/opin.sym} 2700 -100 0 0 {name=p3 lab=ibias_ota2}
C {devices/opin.sym} 3000 -100 0 0 {name=p4 lab=ibias_ota3}
C {devices/opin.sym} 3300 -100 0 0 {name=p5 lab=ibias_ota4}
C {devices/opin.sym} 3600 -100 0 0 {name=p6 lab=ibias_ota5}
C {devices/opin.sym} 3900 -100 0 0 {name=p7 lab=ibias_vcm}
C {devices/opin.sym} 4200 -100 0 0 {name=p8 lab=ibias_comp}
C {devices/opin.sym} 2720 660 0 0 {name=p9 lab=bias_ok}
C {devices/iopin.sym} 200 -380 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} 200 300 0 1 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 1 {name=M1
W=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=M2
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M3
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 1 {name=M4[1:8]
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 1380 100 0 0 {name=R1
W=1
L=264
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -300 0 0 {name=M10
W=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -300 0 0 {name=M11
W=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -300 0 0 {name=M12
W=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -300 0 0 {name=M13
W=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -300 0 0 {name=M14
W=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -300 0 0 {name=M15
W=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 -300 0 0 {name=M16
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M20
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
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=M21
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 100 0 0 {name=M22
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
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=M23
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
C {sky130_fd_pr/nfet_01v8.sym} 3500 100 0 0 {name=M24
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
C {sky130_fd_pr/nfet_01v8.sym} 3800 100 0 0 {name=M25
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
C {sky130_fd_pr/nfet_01v8.sym} 4100 100 0 0 {name=M26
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
C {sky130_stdcells/inv_1.sym} 400 -700 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=M30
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -700 0 0 {name=M31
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 0 {name=M40
W=0.42
L=8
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M44
W=0.42
L=8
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=M45
W=0.42
L=8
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
C {sky130_fd_pr/pfet_01v8.sym} 400 40 0 0 {name=M46
W=0.42
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M41
W=32
L=4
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
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M42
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=M43
W=0.42
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 760 0 1 {name=M53
W=4
L=4
nf=1 
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1400 560 0 1 {name=M50
W=32
L=8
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 560 0 0 {name=M54
W=32
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 760 0 0 {name=M51[1:8]
W=4
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 1720 860 0 0 {name=R2
W=1
L=475
model=res_high_po
spiceprefix=X
mult=4}
C {sky130_fd_pr/nfet_01v8.sym} 2000 760 0 0 {name=M52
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 760 0 0 {name=M55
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
C {sky130_stdcells/inv_1.sym} 2400 660 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 2600 660 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {start-up} 200 -480 0 0 0.3 0.3 {}
T {core} 1200 -480 0 0 0.3 0.3 {}
T {outputs} 2260 -480 0 0 0.3 0.3 {}
T {power-down} 200 -800 0 0 0.3 0.3 {}
T {current detector} 1000 400 0 0 0.3 0.3 {}
T {weak pull-up of start,
off in power-down} 530 -340 0 0 0.2 0.2 {}
T {stacked with m40 to keep
the pull-up near 0.3 ua} 530 -220 0 0 0.2 0.2 {}
T {stacked with m40} 530 -90 0 0 0.2 0.2 {}
T {stacked with m40} 530 30 0 0 0.2 0.2 {}
N 360 -320 380 -320 {lab=pd}
N 360 -200 380 -200 {lab=pd}
N 360 -80 380 -80 {lab=pd}
N 360 40 380 40 {lab=pd}
N 200 -140 360 -140 {lab=pd}
N 360 -320 360 -200 {lab=pd}
N 360 -200 360 -140 {lab=pd}
N 360 -140 360 -80 {lab=pd}
N 360 -80 360 40 {lab=pd}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 40 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 420 -350 420 -380 {lab=vdd}
N 420 -290 420 -260 {lab=pull_1}
N 420 -260 420 -230 {lab=pull_1}
C {devices/lab_pin.sym} 420 -260 0 0 {name=l5 sig_type=std_logic lab=pull_1}
N 420 -170 420 -140 {lab=pull_2}
N 420 -140 420 -110 {lab=pull_2}
C {devices/lab_pin.sym} 420 -140 0 0 {name=l6 sig_type=std_logic lab=pull_2}
N 420 -50 420 -20 {lab=pull_3}
N 420 -20 420 10 {lab=pull_3}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l7 sig_type=std_logic lab=pull_3}
T {eight units of m3,
overrides the pull-up
once the core conducts} 530 190 0 0 0.2 0.2 {}
T {keeps start low
in power-down} 930 190 0 0 0.2 0.2 {}
T {injects current from
the pmos diode into
the nmos diode} 1130 -170 0 0 0.2 0.2 {}
N 420 70 420 120 {lab=start}
N 420 120 420 170 {lab=start}
N 420 120 820 120 {lab=start}
N 820 120 820 170 {lab=start}
N 820 120 980 120 {lab=start}
N 980 120 980 -150 {lab=start}
C {devices/lab_pin.sym} 820 120 0 1 {name=l8 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 380 200 0 0 {name=l9 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 sig_type=std_logic lab=pd}
N 420 200 420 230 {lab=vss}
N 820 200 820 230 {lab=vss}
N 420 230 420 300 {lab=vss}
N 820 230 820 300 {lab=vss}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l12 sig_type=std_logic lab=ngate}
N 1020 -180 1020 -220 {lab=pgate}
N 1020 -220 1380 -220 {lab=pgate}
T {pmos diode of the core,
lvt for headroom at
ss_cold and 1.62 v, 8/4
has four times the area
of 4/2 at the same w/l,
for matching} 1130 -350 0 0 0.2 0.2 {}
T {pmos mirror into the
nmos diode, same as m1} 1850 -320 0 0 0.2 0.2 {}
T {nmos diode, unit device
in weak inversion at 1 ua,
4/4 for matching} 1850 -20 0 0 0.2 0.2 {}
T {eight units of m3, the
ratio sets delta vgs
across r1, as instances
and not fingers} 1130 -30 0 0 0.2 0.2 {}
T {about 71 kohm,
sets 1 ua at tt} 1130 90 0 0 0.2 0.2 {}
N 1420 -300 1550 -300 {lab=pgate}
N 1550 -300 1680 -300 {lab=pgate}
N 1550 -300 1550 -220 {lab=pgate}
N 1380 -220 1550 -220 {lab=pgate}
N 1380 -270 1380 -220 {lab=pgate}
N 1380 -220 1380 -30 {lab=pgate}
C {devices/lab_pin.sym} 1550 -220 0 1 {name=l13 sig_type=std_logic lab=pgate}
N 1420 0 1550 0 {lab=ngate}
N 1550 0 1680 0 {lab=ngate}
N 1550 0 1550 -100 {lab=ngate}
N 1550 -100 1720 -100 {lab=ngate}
N 1720 -270 1720 -100 {lab=ngate}
N 1720 -100 1720 -30 {lab=ngate}
C {devices/lab_pin.sym} 1550 -100 0 0 {name=l14 sig_type=std_logic lab=ngate}
N 1380 30 1380 50 {lab=source}
N 1380 50 1380 70 {lab=source}
C {devices/lab_pin.sym} 1380 50 0 1 {name=l15 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l17 sig_type=std_logic lab=vss}
N 1380 130 1380 300 {lab=vss}
N 1720 0 1720 30 {lab=vss}
N 1720 30 1720 300 {lab=vss}
N 1380 -300 1380 -330 {lab=vdd}
N 1720 -300 1720 -330 {lab=vdd}
N 1380 -330 1380 -380 {lab=vdd}
N 1720 -330 1720 -380 {lab=vdd}
T {output mirror 1:1,
lvt like m1} 2340 -250 0 0 0.2 0.2 {}
T {holds the output at
vss in power-down} 2340 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l19 sig_type=std_logic lab=pd}
N 2320 -300 2320 -330 {lab=vdd}
N 2320 -330 2320 -380 {lab=vdd}
N 2320 -270 2320 -100 {lab=ibias_ota1}
N 2320 -100 2320 70 {lab=ibias_ota1}
N 2320 -100 2400 -100 {lab=ibias_ota1}
N 2320 100 2320 130 {lab=vss}
N 2320 130 2320 300 {lab=vss}
T {output mirror 1:1,
lvt like m1} 2640 -250 0 0 0.2 0.2 {}
T {holds the output at
vss in power-down} 2640 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l20 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l21 sig_type=std_logic lab=pd}
N 2620 -300 2620 -330 {lab=vdd}
N 2620 -330 2620 -380 {lab=vdd}
N 2620 -270 2620 -100 {lab=ibias_ota2}
N 2620 -100 2620 70 {lab=ibias_ota2}
N 2620 -100 2700 -100 {lab=ibias_ota2}
N 2620 100 2620 130 {lab=vss}
N 2620 130 2620 300 {lab=vss}
T {output mirror 1:1,
lvt like m1} 2940 -250 0 0 0.2 0.2 {}
T {holds the output at
vss in power-down} 2940 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l23 sig_type=std_logic lab=pd}
N 2920 -300 2920 -330 {lab=vdd}
N 2920 -330 2920 -380 {lab=vdd}
N 2920 -270 2920 -100 {lab=ibias_ota3}
N 2920 -100 2920 70 {lab=ibias_ota3}
N 2920 -100 3000 -100 {lab=ibias_ota3}
N 2920 100 2920 130 {lab=vss}
N 2920 130 2920 300 {lab=vss}
T {output mirror 1:1,
lvt like m1} 3240 -250 0 0 0.2 0.2 {}
T {holds the output at
vss in power-down} 3240 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l24 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l25 sig_type=std_logic lab=pd}
N 3220 -300 3220 -330 {lab=vdd}
N 3220 -330 3220 -380 {lab=vdd}
N 3220 -270 3220 -100 {lab=ibias_ota4}
N 3220 -100 3220 70 {lab=ibias_ota4}
N 3220 -100 3300 -100 {lab=ibias_ota4}
N 3220 100 3220 130 {lab=vss}
N 3220 130 3220 300 {lab=vss}
T {output mirror 1:1,
lvt like m1} 3540 -250 0 0 0.2 0.2 {}
T {holds the output at
vss in power-down} 3540 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=l26 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3480 100 0 0 {name=l27 sig_type=std_logic lab=pd}
N 3520 -300 3520 -330 {lab=vdd}
N 3520 -330 3520 -380 {lab=vdd}
N 3520 -270 3520 -100 {lab=ibias_ota5}
N 3520 -100 3520 70 {lab=ibias_ota5}
N 3520 -100 3600 -100 {lab=ibias_ota5}
N 3520 100 3520 130 {lab=vss}
N 3520 130 3520 300 {lab=vss}
T {output mirror 1:1,
lvt like m1} 3840 -250 0 0 0.2 0.2 {}
T {holds the output at
vss in power-down} 3840 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3780 -300 0 0 {name=l28 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3780 100 0 0 {name=l29 sig_type=std_logic lab=pd}
N 3820 -300 3820 -330 {lab=vdd}
N 3820 -330 3820 -380 {lab=vdd}
N 3820 -270 3820 -100 {lab=ibias_vcm}
N 3820 -100 3820 70 {lab=ibias_vcm}
N 3820 -100 3900 -100 {lab=ibias_vcm}
N 3820 100 3820 130 {lab=vss}
N 3820 130 3820 300 {lab=vss}
T {output mirror 1:1,
lvt like m1} 4140 -250 0 0 0.2 0.2 {}
T {holds the output at
vss in power-down} 4140 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4080 -300 0 0 {name=l30 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 4080 100 0 0 {name=l31 sig_type=std_logic lab=pd}
N 4120 -300 4120 -330 {lab=vdd}
N 4120 -330 4120 -380 {lab=vdd}
N 4120 -270 4120 -100 {lab=ibias_comp}
N 4120 -100 4120 70 {lab=ibias_comp}
N 4120 -100 4200 -100 {lab=ibias_comp}
N 4120 100 4120 130 {lab=vss}
N 4120 130 4120 300 {lab=vss}
N 200 -380 420 -380 {lab=vdd}
N 420 -380 1380 -380 {lab=vdd}
N 1380 -380 1720 -380 {lab=vdd}
N 1720 -380 2320 -380 {lab=vdd}
N 2320 -380 2620 -380 {lab=vdd}
N 2620 -380 2920 -380 {lab=vdd}
N 2920 -380 3220 -380 {lab=vdd}
N 3220 -380 3520 -380 {lab=vdd}
N 3520 -380 3820 -380 {lab=vdd}
N 3820 -380 4120 -380 {lab=vdd}
N 200 300 420 300 {lab=vss}
N 420 300 820 300 {lab=vss}
N 820 300 1380 300 {lab=vss}
N 1380 300 1720 300 {lab=vss}
N 1720 300 2320 300 {lab=vss}
N 2320 300 2620 300 {lab=vss}
N 2620 300 2920 300 {lab=vss}
N 2920 300 3220 300 {lab=vss}
N 3220 300 3520 300 {lab=vss}
N 3520 300 3820 300 {lab=vss}
N 3820 300 4120 300 {lab=vss}
T {pd complement} 340 -670 0 0 0.2 0.2 {}
T {pulls the pmos gates
to vdd in power-down} 740 -650 0 0 0.2 0.2 {}
T {pulls the nmos gates
to vss in power-down} 1040 -650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -700 0 0 {name=l32 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 440 -700 0 1 {name=l33 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l34 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l35 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l36 sig_type=std_logic lab=vdd}
N 720 -700 720 -730 {lab=vdd}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l37 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l38 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1020 -700 1020 -670 {lab=vss}
T {pmos diode of the detector,
regular vt so the detector
starves, and reads low,
at low vdd, long for matching} 1100 530 0 0 0.2 0.2 {}
T {four units of m3, so the
detector is a function
of ngate alone, four for
matching, as mult and not
as fingers for the model bin} 1100 740 0 0 0.2 0.2 {}
T {copy of m50 into sense} 1850 540 0 0 0.2 0.2 {}
T {four replicas of m4,
eight instances of
four units of m3} 1830 750 0 0 0.2 0.2 {}
T {a quarter of r1 and 80
percent more, trips near 50
percent of the final current,
midway in the mismatch of
m1 to m4} 1840 840 0 0 0.2 0.2 {}
T {keeps sense low
in power-down} 2040 800 0 0 0.2 0.2 {}
T {holds sense low while
the start-up injects,
against coupling
from ngate} 2240 800 0 0 0.2 0.2 {}
T {threshold of the detector} 2340 690 0 0 0.2 0.2 {}
T {output buffer} 2560 720 0 0 0.2 0.2 {}
N 1420 560 1550 560 {lab=mirror}
N 1550 560 1680 560 {lab=mirror}
N 1550 560 1550 640 {lab=mirror}
N 1380 640 1550 640 {lab=mirror}
N 1380 590 1380 640 {lab=mirror}
N 1380 640 1380 730 {lab=mirror}
C {devices/lab_pin.sym} 1550 640 0 1 {name=l40 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1420 760 0 1 {name=l41 sig_type=std_logic lab=ngate}
N 1380 760 1380 790 {lab=vss}
N 1380 790 1380 960 {lab=vss}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l42 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1720 760 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1720 590 1720 660 {lab=sense}
N 1720 660 1720 730 {lab=sense}
N 1720 660 2020 660 {lab=sense}
N 2020 660 2020 730 {lab=sense}
N 2020 660 2220 660 {lab=sense}
N 2220 660 2220 730 {lab=sense}
N 2220 660 2360 660 {lab=sense}
C {devices/lab_pin.sym} 2020 660 0 1 {name=l44 sig_type=std_logic lab=sense}
N 1720 790 1720 810 {lab=detect}
N 1720 810 1720 830 {lab=detect}
C {devices/lab_pin.sym} 1720 810 0 1 {name=l45 sig_type=std_logic lab=detect}
C {devices/lab_pin.sym} 1700 860 0 0 {name=l46 sig_type=std_logic lab=vss}
N 1720 890 1720 960 {lab=vss}
C {devices/lab_pin.sym} 1980 760 0 0 {name=l47 sig_type=std_logic lab=pd}
N 2020 760 2020 790 {lab=vss}
N 2020 790 2020 960 {lab=vss}
C {devices/lab_pin.sym} 2180 760 0 0 {name=l48 sig_type=std_logic lab=start}
N 2220 760 2220 790 {lab=vss}
N 2220 790 2220 960 {lab=vss}
N 2440 660 2500 660 {lab=sense_b}
N 2500 660 2560 660 {lab=sense_b}
C {devices/lab_pin.sym} 2500 660 0 1 {name=l49 sig_type=std_logic lab=sense_b}
N 2640 660 2720 660 {lab=bias_ok}
N 1380 560 1380 530 {lab=vdd}
N 1720 560 1720 530 {lab=vdd}
N 1380 530 1380 480 {lab=vdd}
N 1720 530 1720 480 {lab=vdd}
N 1300 480 1380 480 {lab=vdd}
N 1380 480 1720 480 {lab=vdd}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l50 sig_type=std_logic lab=vdd}
N 1300 960 1380 960 {lab=vss}
N 1380 960 1720 960 {lab=vss}
N 1720 960 2020 960 {lab=vss}
N 2020 960 2220 960 {lab=vss}
C {devices/lab_pin.sym} 1300 960 0 0 {name=l51 sig_type=std_logic lab=vss}
