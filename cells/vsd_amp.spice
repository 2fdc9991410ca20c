* Vsd regulation amplifier, two-stage Miller op-amp with power-down and sampled bias

.subckt vsd_amp vdd vss en shs ib_amp vref1t sense gate

* ENABLE AND SHS INVERTERS
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshsbn shsb shs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshsbp shsb shs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* HOLD LATCH
* Set when shs rises, cleared while en is low. The keeper is weak (L 2), so set and clear win.
xhset hold shsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhclr hold enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhinvn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhinvp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhkeepn hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhkeepp hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sample = en and not hold
xsampp0 samp0 hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsampp1 samp enb samp0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsampn0 samp hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampn1 samp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampbn sampb samp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsampbp sampb samp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIAS REFERENCE
* With en low the pin switch opens and the bias line is pulled to vss, so the pin rises to vdd,
* where the bench source carries nothing.
* W 1 keeps its drop to a few mV
xmpin ib_amp en nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/ID 6 at 1 uA, low gm for its mirrors' noise
xmref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAMPLED BIAS LINE
* The line of the tail, sink and keep-alive is joined to the diode from en until shs rises, then
* held on its own gate capacitance until en falls. The bias chain's noise (bench source, diode)
* is then a constant of the line, which CDS removes; it was the largest term at 85 C.
* lvt: a regular nfet passing the 0.85 V line is barely on at -20 C and 1.71 V, and the line crept
* for a microsecond. It holds with no voltage across it, so its leak does not matter. W 0.84
* halves the on-resistance through which the held line charges.
xmsampn nbias samp nbiash vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* L 2 keeps the park's off-state leak onto the held line in the pA range at 85 C
xmoffh nbiash enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT STAGE
* 8 uA at tt; slew 3.6 V/us on Cc
xmtail tail nbiash vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* weak inversion, gm/ID 25 at 4 uA for low white noise; L 0.5 for its higher threshold, which
* keeps 60 mV over Vdsat at vref1t 1.541 V, sf -20 C 1.71 V
xmin1 diode sense tail vss sky130_fd_pr__nfet_01v8 w=54 l=0.5 ad=15.66 as=15.66 pd=108.58 ps=108.58
xmin2 first vref1t tail vss sky130_fd_pr__nfet_01v8 w=54 l=0.5 ad=15.66 as=15.66 pd=108.58 ps=108.58
* lvt, gm/ID 13; a lower gm/ID would cost the input pair its headroom at sf -20 C 1.71 V
xmload1 diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xmload2 first diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58

* OUTPUT STAGE
* the loads' current density, so no systematic offset; gm 70 uS
xmdrive gate first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=37 l=2 ad=10.73 as=10.73 pd=74.58 ps=74.58
* 5.2 uA at tt; Vdsat 0.3 V below the lowest Msel gate (0.6 V)
xmsink gate nbiash vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPENSATION
* 2.2 pF: loop unity gain 1 to 3 MHz, phase margin above 75 degrees
xcc first zero sky130_fd_pr__cap_mim_m3_1 w=33 l=33
* 20 kohm against 1/gm of the drive (14 kohm) puts the zero in the left half-plane
xrz zero gate vss sky130_fd_pr__res_high_po w=0.35 l=20

* KEEP-ALIVE SOURCE
* 1 uA, a copy of the reference
xmpbias pbias nbiash vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* lvt for the same reason, at the lvt pfet's shortest L
xmsampp pbias sampb pbiash vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* gm/ID 16 and Vdsat under 0.1 V fit the 0.17 V left between vdd at 1.71 V and sense at
* 1.541 V; W 18 against the diode's 16 makes up for its lower Vds, so it gives 1 uA
xmkeep sense pbiash vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58

* POWER-DOWN PARKING
* Msel gate and the drive gate go to vdd, and the keep-alive lines with them; minimum size, as each
* only holds a node that carries no current
xmparkg gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmparkf first en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmparkp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 2, it parks a held line
xmparkph pbiash en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vsd_amp
