v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 75 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -900 475 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -1500 -900 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -1500 -860 0 0 {name=p4 lab=track}
C {devices/ipin.sym} -1500 -820 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} 2320 240 0 1 {name=p6 lab=out}
C {devices/iopin.sym} -1100 840 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -1500 -760 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -1500 -720 0 0 {name=p9 lab=vss}
N -1500 -900 -1440 -900 {}
C {devices/lab_pin.sym} -1440 -900 0 1 {name=l1 sig_type=std_logic lab=en}
N -1500 -860 -1440 -860 {}
C {devices/lab_pin.sym} -1440 -860 0 1 {name=l2 sig_type=std_logic lab=track}
N -1500 -820 -1440 -820 {}
C {devices/lab_pin.sym} -1440 -820 0 1 {name=l3 sig_type=std_logic lab=strobe}
N -1500 -760 -1440 -760 {}
C {devices/lab_pin.sym} -1440 -760 0 1 {name=l4 sig_type=std_logic lab=vdd}
N -1500 -720 -1440 -720 {}
C {devices/lab_pin.sym} -1440 -720 0 1 {name=l5 sig_type=std_logic lab=vss}
T {enable, track and latch clock} -1500 -1000 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -1100 -900 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -1140 -900 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -1060 -900 0 1 {name=l7 sig_type=std_logic lab=enb}
T {en complement, holds the mirror off} -1160 -860 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} -800 -900 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -860 -920 0 0 {name=l8 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} -860 -880 0 0 {name=l9 sig_type=std_logic lab=en}
C {sky130_stdcells/inv_1.sym} -560 -900 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N -740 -900 -680 -900 {}
N -680 -900 -600 -900 {}
C {devices/lab_pin.sym} -680 -900 0 1 {name=l10 sig_type=std_logic lab=track_on}
C {devices/lab_pin.sym} -520 -900 0 1 {name=l11 sig_type=std_logic lab=track_onb}
T {switches stay open while disabled} -860 -860 0 0 0.2 0.2 {}
T {track_on complement for the pmos switches} -620 -840 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} -200 -900 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 -940 0 0 {name=l12 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} -260 -900 0 0 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -260 -860 0 0 {name=l120 sig_type=std_logic lab=track_onb}
C {devices/lab_pin.sym} -140 -900 0 1 {name=l14 sig_type=std_logic lab=fire}
T {latch fires once the sampling switches have opened, never while disabled} -260 -820 0 0 0.2 0.2 {}
T {input sampling} -900 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 0 0 0 {name=M1
W=1
L=0.35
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
C {devices/lab_pin.sym} -720 0 0 0 {name=l15 sig_type=std_logic lab=track_on}
C {devices/lab_pin.sym} -680 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 150 0 0 {name=M2
W=1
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
C {devices/lab_pin.sym} -720 150 0 0 {name=l17 sig_type=std_logic lab=track_onb}
C {devices/lab_pin.sym} -680 150 0 1 {name=l18 sig_type=std_logic lab=vdd}
N -680 30 -680 75 {}
N -680 75 -680 120 {}
N -900 75 -680 75 {}
N -680 -30 -680 -60 {}
N -680 -60 -600 -60 {}
N -600 -60 -600 100 {}
N -600 100 -600 210 {}
N -680 180 -680 210 {}
N -680 210 -600 210 {}
C {devices/lab_pin.sym} -600 100 0 1 {name=l19 sig_type=std_logic lab=hold_p}
T {M1 sampling switch, lvt for ron at 0.81 v and 1.62 v supply} -860 -110 0 0 0.2 0.2 {}
T {M2 sampling switch, matched on both inputs so the injection is common mode} -860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 400 0 0 {name=M3
W=1
L=0.35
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
C {devices/lab_pin.sym} -720 400 0 0 {name=l20 sig_type=std_logic lab=track_on}
C {devices/lab_pin.sym} -680 400 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 550 0 0 {name=M4
W=1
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
C {devices/lab_pin.sym} -720 550 0 0 {name=l22 sig_type=std_logic lab=track_onb}
C {devices/lab_pin.sym} -680 550 0 1 {name=l23 sig_type=std_logic lab=vdd}
N -680 430 -680 475 {}
N -680 475 -680 520 {}
N -900 475 -680 475 {}
N -680 370 -680 340 {}
N -680 340 -600 340 {}
N -600 340 -600 610 {}
N -680 580 -680 610 {}
N -680 610 -600 610 {}
C {devices/lab_pin.sym} -600 340 0 1 {name=l24 sig_type=std_logic lab=hold_n}
T {M3 sampling switch, lvt for ron at 0.81 v and 1.62 v supply} -860 300 0 0 0.2 0.2 {}
T {M4 sampling switch, matched on both inputs so the injection is common mode} -860 640 0 0 0.2 0.2 {}
T {preamplifier, first stage} -340 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=M9
W=40
L=6
nf=8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 1 {name=M10
W=40
L=6
nf=8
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
C {devices/lab_pin.sym} -180 100 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l26 sig_type=std_logic lab=vss}
N -600 100 -220 100 {}
N -600 340 60 340 {}
N 60 340 60 100 {}
N 60 100 20 100 {}
N -180 130 -180 160 {}
N -180 160 -100 160 {}
N -20 130 -20 160 {}
N -20 160 -100 160 {}
N -100 160 -100 190 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 220 0 0 {name=M8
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -140 220 0 0 {name=l27 sig_type=std_logic lab=bias_gate}
C {devices/lab_pin.sym} -100 250 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 220 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 160 0 1 {name=l30 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -50 0 0 {name=M11
W=4
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -50 0 0 {name=M13
W=3
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -50 0 1 {name=M14
W=3
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -50 0 1 {name=M12
W=4
L=8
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
C {devices/lab_pin.sym} -280 -50 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -80 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -80 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -50 0 0 {name=l39 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l40 sig_type=std_logic lab=pre_n}
N -180 -20 -180 20 {}
N -180 20 -180 70 {}
N -280 -20 -280 20 {}
N -320 -50 -320 20 {}
N -320 20 -280 20 {}
N -280 20 -180 20 {}
N -20 -20 -20 20 {}
N -20 20 -20 70 {}
N 80 -20 80 20 {}
N 120 -50 120 20 {}
N 120 20 80 20 {}
N 80 20 -20 20 {}
C {devices/lab_pin.sym} -180 20 0 1 {name=l41 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} -20 20 0 0 {name=l42 sig_type=std_logic lab=pre_p}
T {M9 M10 input pair, wl=240 for a comparator offset sigma of 0.71 mv, weak inversion for gm;} -420 420 0 0 0.2 0.2 {}
T {their gate capacitance is the hold capacitor} -420 445 0 0 0.2 0.2 {}
T {M8 first-stage tail 4 ua, w ratio 4 to the diode} -420 480 0 0 0.2 0.2 {}
T {M11 M12 diode loads, lvt keeps pre_n above 0.7 v at ss_cold,} -420 -160 0 0 0.2 0.2 {}
T {wl=32 so their mismatch adds 0.3 mv at the input} -420 -135 0 0 0.2 0.2 {}
T {M13 M14 cross loads, 0.75 of the diode sets a gain of 20 to 26} -420 -110 0 0 0.2 0.2 {}
T {preamplifier, second stage} 340 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=M28
W=8
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 1 {name=M29
W=8
L=1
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
C {devices/lab_pin.sym} 520 100 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 100 0 0 {name=l44 sig_type=std_logic lab=vss}
N 120 20 160 20 {}
N 160 20 160 100 {}
N 160 100 480 100 {}
N -320 20 -360 20 {}
N -360 20 -360 700 {}
N -360 700 760 700 {}
N 760 700 760 100 {}
N 760 100 720 100 {}
N 520 130 520 160 {}
N 520 160 600 160 {}
N 680 130 680 160 {}
N 680 160 600 160 {}
N 600 160 600 190 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 220 0 0 {name=M27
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 220 0 0 {name=l45 sig_type=std_logic lab=bias_gate}
C {devices/lab_pin.sym} 600 250 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 220 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 160 0 1 {name=l48 sig_type=std_logic lab=second_tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -50 0 0 {name=M30
W=1
L=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -50 0 0 {name=M32
W=0.75
L=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -50 0 1 {name=M33
W=0.75
L=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -50 0 1 {name=M31
W=1
L=2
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
C {devices/lab_pin.sym} 420 -50 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l57 sig_type=std_logic lab=second_p}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l58 sig_type=std_logic lab=second_n}
N 520 -20 520 20 {}
N 520 20 520 70 {}
N 420 -20 420 20 {}
N 380 -50 380 20 {}
N 380 20 420 20 {}
N 420 20 520 20 {}
N 680 -20 680 20 {}
N 680 20 680 70 {}
N 780 -20 780 20 {}
N 820 -50 820 20 {}
N 820 20 780 20 {}
N 780 20 680 20 {}
C {devices/lab_pin.sym} 520 20 0 1 {name=l59 sig_type=std_logic lab=second_n}
C {devices/lab_pin.sym} 680 20 0 0 {name=l60 sig_type=std_logic lab=second_p}
T {M28 M29 second pair, its offset divided by the first-stage gain;} 300 420 0 0 0.2 0.2 {}
T {the gain of both stages puts the latch input far above the step error of the simulator} 300 445 0 0 0.2 0.2 {}
T {M27 second-stage tail 4 ua} 300 480 0 0 0.2 0.2 {}
T {M30 M31 diode loads at the first-stage w/l, M32 M33 cross loads at 0.75,} 340 -160 0 0 0.2 0.2 {}
T {short for a fast second stage} 340 -135 0 0 0.2 0.2 {}
T {strong-arm latch} 1060 -200 0 0 0.3 0.3 {}
N 820 20 860 20 {}
N 860 20 860 300 {}
N 860 300 1180 300 {}
N 380 20 340 20 {}
N 340 20 340 760 {}
N 340 760 1460 760 {}
N 1460 760 1460 300 {}
N 1460 300 1420 300 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=M16
W=4
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 1 {name=M17
W=4
L=0.5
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
C {devices/lab_pin.sym} 1220 300 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l62 sig_type=std_logic lab=vss}
N 1220 330 1220 360 {}
N 1220 360 1300 360 {}
N 1380 330 1380 360 {}
N 1380 360 1300 360 {}
N 1300 360 1300 390 {}
C {devices/lab_pin.sym} 1300 360 0 1 {name=l63 sig_type=std_logic lab=latch_tail}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=M15
W=0.5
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
C {devices/lab_pin.sym} 1260 520 0 0 {name=l66 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l68 sig_type=std_logic lab=vss}
N 1300 390 1300 470 {}
N 1300 470 1300 490 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 150 0 1 {name=M18
W=1
L=0.18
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 150 0 0 {name=M19
W=1
L=0.18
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
C {devices/lab_pin.sym} 1220 150 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 150 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 1 {name=M20
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=M21
W=1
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
C {devices/lab_pin.sym} 1220 0 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l75 sig_type=std_logic lab=vdd}
N 1220 180 1220 225 {}
N 1220 225 1220 270 {}
N 1380 180 1380 225 {}
N 1380 225 1380 270 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 195 0 0 {name=M24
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 195 0 1 {name=M25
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
N 1120 225 1220 225 {}
N 1480 225 1380 225 {}
C {devices/lab_pin.sym} 1220 225 0 1 {name=l76 sig_type=std_logic lab=latch_a}
C {devices/lab_pin.sym} 1380 225 0 0 {name=l77 sig_type=std_logic lab=latch_b}
N 1220 30 1220 60 {}
N 1220 60 1220 75 {}
N 1220 75 1220 120 {}
N 1380 30 1380 75 {}
N 1380 75 1380 90 {}
N 1380 90 1380 120 {}
N 1260 0 1260 90 {}
N 1260 90 1260 150 {}
N 1340 0 1340 60 {}
N 1340 60 1340 150 {}
N 1220 60 1340 60 {}
N 1380 90 1260 90 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 45 0 0 {name=M22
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 45 0 1 {name=M23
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
N 1120 75 1220 75 {}
N 1480 75 1380 75 {}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l78 sig_type=std_logic lab=decide_a}
C {devices/lab_pin.sym} 1380 120 0 1 {name=l79 sig_type=std_logic lab=decide_b}
C {devices/lab_pin.sym} 1120 45 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 15 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 45 0 0 {name=l82 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1120 195 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 165 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 195 0 0 {name=l85 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1480 45 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 15 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 45 0 1 {name=l88 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1480 195 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 165 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 195 0 1 {name=l91 sig_type=std_logic lab=fire}
T {M15 latch tail, the switch alone, w=0.5 l=0.5 for a decision within 1.4 ns at every corner} 1060 800 0 0 0.2 0.2 {}
T {M16 M17 latch inputs, lvt for inputs near 1.1 v, sigma about 3.5 mv before the preamplifier gain} 1060 880 0 0 0.2 0.2 {}
T {M18 M19 cross pair at l=0.18, because the kit model at l=0.15 and w above 0.7} 1060 910 0 0 0.2 0.2 {}
T {fails to converge at fast and cold} 1060 935 0 0 0.2 0.2 {}
T {M20 M21 cross pair, minimum length for fast regeneration} 1060 965 0 0 0.2 0.2 {}
T {M22 to M25 precharge} 1060 995 0 0 0.2 0.2 {}
T {bias} -1140 760 0 0 0.3 0.3 {}
N -1100 840 -980 840 {}
N -980 840 -980 870 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 900 0 0 {name=M5
W=1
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
C {devices/lab_pin.sym} -1020 900 0 0 {name=l92 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -980 900 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1050 0 0 {name=M6
W=2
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
C {devices/lab_pin.sym} -980 1050 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -980 1080 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -860 1050 0 0 {name=M7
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
C {devices/lab_pin.sym} -880 1050 0 0 {name=l96 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -840 1050 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -840 1080 0 1 {name=l98 sig_type=std_logic lab=vss}
N -980 930 -980 975 {}
N -980 975 -980 1020 {}
N -1020 1050 -1050 1050 {}
N -1050 1050 -1050 975 {}
N -1050 975 -980 975 {}
N -980 975 -840 975 {}
N -840 975 -840 1020 {}
C {devices/lab_pin.sym} -840 975 0 1 {name=l99 sig_type=std_logic lab=bias_gate}
T {M5 opens the ibias path while disabled} -1140 1120 0 0 0.2 0.2 {}
T {M6 mirror diode for 1 ua, the gate of every tail} -1140 1145 0 0 0.2 0.2 {}
T {M7 holds the mirror off while disabled} -1140 1170 0 0 0.2 0.2 {}
T {decision held until the next capture} 1640 -200 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1700 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 1700 220 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1660 0 0 0 {name=l100 sig_type=std_logic lab=decide_a}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l101 sig_type=std_logic lab=decide_b}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l102 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1740 220 0 1 {name=l103 sig_type=std_logic lab=reset}
C {sky130_fd_pr/res_high_po.sym} 1900 -100 0 0 {name=R10
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -130 0 1 {name=l108 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l109 sig_type=std_logic lab=capture_ramp}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -100 0 0 {name=C10 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -130 0 1 {name=l111 sig_type=std_logic lab=capture_ramp}
C {devices/lab_pin.sym} 2000 -70 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 2150 -100 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2110 -100 0 0 {name=l113 sig_type=std_logic lab=capture_ramp}
C {devices/lab_pin.sym} 2190 -100 0 1 {name=l114 sig_type=std_logic lab=capture_late_b}
C {sky130_stdcells/and2_1.sym} 2350 -100 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2290 -120 0 0 {name=l115 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 2290 -80 0 0 {name=l116 sig_type=std_logic lab=capture_late_b}
C {sky130_stdcells/inv_1.sym} 2550 -100 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2410 -100 2510 -100 {}
C {devices/lab_pin.sym} 2460 -100 0 1 {name=l117 sig_type=std_logic lab=capture}
C {devices/lab_pin.sym} 2590 -100 0 1 {name=l118 sig_type=std_logic lab=capture_b}
C {sky130_fd_pr/nfet_01v8.sym} 1900 500 0 0 {name=M40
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
C {devices/lab_pin.sym} 1920 470 0 1 {name=l119 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l131 sig_type=std_logic lab=capture}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l132 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1920 500 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=M41
W=0.84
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
C {devices/lab_pin.sym} 2120 470 0 1 {name=l134 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l135 sig_type=std_logic lab=capture_b}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l136 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=M42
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
C {devices/lab_pin.sym} 2320 470 0 1 {name=l138 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l139 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2320 530 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 500 0 0 {name=C11 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2450 470 0 1 {name=l142 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2450 530 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 2600 500 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2560 500 0 0 {name=l144 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2640 500 0 1 {name=l145 sig_type=std_logic lab=held_b}
C {sky130_stdcells/nor2_1.sym} 2150 240 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2090 220 0 0 {name=l106 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 2090 260 0 0 {name=l107 sig_type=std_logic lab=enb}
N 2210 240 2320 240 {}
T {x5 set rises when inp > inn} 1640 320 0 0 0.2 0.2 {}
T {x6 reset rises when inp < inn, same load as set} 1640 345 0 0 0.2 0.2 {}
T {R10 C10 x10 x11 capture window of about 6 ns at tt from the latch's fire, closed} 1860 -30 0 0 0.2 0.2 {}
T {long before p1 rises about 50 ns after the strobe} 1860 -5 0 0 0.2 0.2 {}
T {M40 M41 capture switches, l=0.5 for leakage, about 1 ns with C11} 1860 580 0 0 0.2 0.2 {}
T {C11 holds the decision on 50 fF until the next capture. A stored charge has one solution} 1860 605 0 0 0.2 0.2 {}
T {where a set-reset latch has two, and the simulator flipped the latch in one step across a} 1860 630 0 0 0.2 0.2 {}
T {clock edge of the core (comparator_core at tt).} 1860 655 0 0 0.2 0.2 {}
T {M42 clears the held decision while disabled, so x13 never rests at mid-rail} 1860 680 0 0 0.2 0.2 {}
T {x9 out low while disabled} 1860 705 0 0 0.2 0.2 {}
T {Keep the inverter loads on both decide nodes equal. A latch load that depends on the stored} 1640 430 0 0 0.2 0.2 {}
T {state biases the next decision.} 1640 455 0 0 0.2 0.2 {}
