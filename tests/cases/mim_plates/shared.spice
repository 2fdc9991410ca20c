* memory, extracted by Magic
.subckt memory vdd vss siggate outgate
X0 siggate vdd sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X1 siggate vdd sky130_fd_pr__cap_mim_m3_1 l=22
+ w=22
X2 outgate vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22 m=2
Cw0 siggate vdd 1.5e-13
Cw1 vdd siggate 20f
Cw2 outgate vss 1.0e-13
Cw3 siggate outgate 1.0e-15
.ends memory

* a second block whose nodes have the same names, and no MIM
.subckt mirror vdd vss siggate
X0 siggate siggate vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=1
C0 siggate vdd 3e-15
.ends mirror
