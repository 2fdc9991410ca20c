* a pair with far less than its plate term: no double count to remove
.subckt amp first zero
X1 first zero sky130_fd_pr__cap_mim_m3_1 l=33 w=33
C1 zero first 40f
.ends amp
