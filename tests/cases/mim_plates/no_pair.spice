* a MIM with nothing between its plates
.subckt amp first zero vss
X1 first zero sky130_fd_pr__cap_mim_m3_1 l=33 w=33
C0 first vss 1.2e-14
C1 zero vss 2e-15
.ends amp
