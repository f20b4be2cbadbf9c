* two-finger pair, a reversed finger, a dummy and a resistor, as Magic writes them
.subckt pair inp inn tail left right vss
X0 left inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=1 ps=5 w=15 l=2
X1 tail inp left vss sky130_fd_pr__nfet_01v8_lvt ad=3 pd=12 as=4 ps=14 w=15 l=2
X2 right inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=1 ps=5 w=15 l=2
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=2 ps=10 w=15 l=2
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X5 left right vss sky130_fd_pr__res_high_po_0p35 l=11
C0 left right 1.5e-15
C1 vss vss 2e-16
.ends pair
