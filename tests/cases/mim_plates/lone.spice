* amp, extracted by Magic
.subckt amp vdd vss first zero gate
X0 gate first vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.86 pd=6.4 as=0.86 ps=6.4 w=6 l=2
X1 first zero sky130_fd_pr__cap_mim_m3_1 l=33 w=33
X2 gate zero vss sky130_fd_pr__res_high_po_0p35 l=20
C0 first vss 1.2e-14
C1 zero first 92.9f
C2 zero gate 2.5e-15
.ends amp
