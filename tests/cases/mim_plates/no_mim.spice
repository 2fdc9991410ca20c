* no MIM anywhere
.subckt mirror vdd vss col out
X0 col col vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=1
C0 col vss 3e-15
.ends mirror
