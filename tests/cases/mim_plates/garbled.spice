* a capacitor value that is no number
.subckt amp first zero
X1 first zero sky130_fd_pr__cap_mim_m3_1 l=33 w=33
C1 zero first 92.9q
.ends amp
