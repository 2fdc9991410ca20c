* a MIM model with no plate term known here
.subckt amp first zero
X1 first zero sky130_fd_pr__cap_mim_m3_2 l=33 w=33
C1 zero first 92.9f
.ends amp
