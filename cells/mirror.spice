* cascoded x1/x2 current mirror with self-biased cascodes

.subckt mirror col out gsel vdd vss

* input
* long bottom device for matching (1 mV sigma); the 3:1 W/L step to the cascode keeps the
* bottom device saturated, output within 0.5% from 0.5 V at 9 uA over the corners
xmb0 m0 col vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc0 col col m0 vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* x1 output, always on
xmb1 m1 col vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc1 out col m1 vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* x2 output, gates switched
* gates switched rather than the drain, so no switch resistance sits in the current path
xmb2 m2 g2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 out g2 m2 vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* gate switch
* transmission gate, because the gate line sits near 1 V where an nfet alone is weak at ss_cold
xmsn col gsel g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt, because a regular pfet is barely on at col's 0.9 to 1.0 V at ss_cold 1.71 V; L 0.5 for its
* off-state leak. W 0.84 brings g2 within 0.1% of a step of col in 0.29 us at ss_cold (0.40 at W 0.42).
xmsp col gselb g2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff g2 gselb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* select inverter
xminvn gselb gsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvp gselb gsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends mirror
