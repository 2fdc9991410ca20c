* Vsd regulation amplifier, two-stage Miller op-amp with power-down

.subckt vsd_amp vdd vss en ib_amp vref1t sense gate

* ENABLE INVERTER
* minimum size, it drives one switch gate
xminvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIAS REFERENCE
* With en low the pin switch opens and the bias line is pulled to vss, so every sink below stops
* and the pin rises to vdd, where the bench source carries nothing.
* W 1 keeps the drop across the pin switch to a few mV
xmpin ib_amp en nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/ID 10 at 1 uA (Vdsat 0.18 V); L 4 keeps the bias line small, so it is up within 80 ns
xmref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* INPUT STAGE
* 3.1 uA, so that the slew Itail/Cc is 2.4 V/us
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18
* gm/ID 22 at 1.55 uA, gm 36 uS; 108 um2 a side for flicker noise and matching
xmin1 diode sense tail vss sky130_fd_pr__nfet_01v8 w=27 l=4 ad=7.83 as=7.83 pd=54.58 ps=54.58
xmin2 first vref1t tail vss sky130_fd_pr__nfet_01v8 w=27 l=4 ad=7.83 as=7.83 pd=54.58 ps=54.58
* gm/ID 13 at 1.55 uA; lvt, so the stage-1 output stays near 0.97 V at ss_cold 1.71 V and the pair
* keeps 130 mV over Vdsat at vref1t 1.541 V
xmload1 diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmload2 first diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58

* OUTPUT STAGE
* twice the load at twice its current, so there is no systematic offset; gm 40 uS
xmdrive gate first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
* same 3.1 uA as the tail; Vdsat under 0.2 V keeps it saturated with the Msel gate down to 0.3 V
xmsink gate nbias vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18

* COMPENSATION
* 1.32 pF: gm1/Cc near 4 MHz, slew 2.4 V/us at 3.1 uA
xcc first zero sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
* 33 kohm against 1/gm of the drive (25 kohm) puts the zero in the left half-plane
xrz zero gate vss sky130_fd_pr__res_high_po w=0.35 l=32

* KEEP-ALIVE SOURCE
* the narrow sink gives 0.54 uA
xmpbias pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/ID 15 at 0.54 uA; L 1 keeps this gate line small, so the source is on within 100 ns
xmpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 1 uA at its lower Vds; gm/ID 16 and Vdsat 0.07 V fit the 0.17 V left with vdd at 1.71 V
* and sense at 1.541 V
xmkeep sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* POWER-DOWN PARKING
* Msel gate and the drive gate go to vdd, and the keep-alive gate line with them; minimum size,
* as each only holds a node that carries no current
xmparkg gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmparkf first en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmparkp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vsd_amp
