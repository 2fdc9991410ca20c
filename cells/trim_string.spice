* trim DAC string: the 32 kohm string with its current source and sink, shared by the columns
* that it trims. Taps top (code 0) to s31 (code 31); vref1 is the tap of code 16.

.subckt trim_string vdd vss en ib_dac vref1
+ top s1 s2 s3 s4 s5 s6 s7
+ s8 s9 s10 s11 s12 s13 s14 s15
+ s17 s18 s19 s20 s21 s22 s23 s24
+ s25 s26 s27 s28 s29 s30 s31

* ENABLE
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ logic only
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ logic only

* INPUT DIODE
* The diode closes through a switch and its gate line is parked at vss, so with en low the bench
* source only lifts ib_dac to vdd and no current flows.
xmin1 ib_dac ng vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.1595 as=0.1595 pd=1.68 ps=1.68    $ 0.5 uA unit, gm/ID 8 at L 8
xmin2 ib_dac ng vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.1595 as=0.1595 pd=1.68 ps=1.68    $ 0.5 uA unit
xmclose ib_dac en ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ carries no DC
xmparkn ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ carries no DC

* STRING SINK
* The cascode gate takes vref1, which costs no current and holds the sink drain within 0.1 V of
* the diode Vds.
xmsink1 sink ng vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.1595 as=0.1595 pd=1.68 ps=1.68    $ 0.5 uA unit
xmsink2 sink ng vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.1595 as=0.1595 pd=1.68 ps=1.68    $ 0.5 uA unit
xmcas bot vref1 sink vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ gm/ID 20 at 1 uA, Vdsat 0.07 V

* STRING SOURCE
* Only 0.17 V is left above the string top at 1.71 V and vref1 1.525 V, so the source cannot be
* cascoded. Instead the diode leg is cascoded from the sink node, which holds the diode drain
* (x) at or below the string top at every corner, so both pfets see nearly the same Vsd.
xmleg pg ng vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.1595 as=0.1595 pd=1.68 ps=1.68    $ 0.5 uA unit
xmpc pg sink x vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ gm/ID 9, x 70 mV below the top at tt
xmpd x pg vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62    $ 0.5 uA unit, gm/ID 14, Vdsat 0.12 V at ss_cold
xmsrc1 top pg vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62    $ 0.5 uA unit
xmsrc2 top pg vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62    $ 0.5 uA unit
xmparkp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ carries no DC

* STRING
* Source and sink carry the same current, so vref1 at the middle takes none of it. Each segment
* is 1 kohm (l 3.15 for 1.000 mV at the 0.997 uA of tt), and w 1.41 keeps the head near a fifth.
xr0 top s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr1 s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr2 s2 s3 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr3 s3 s4 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr4 s4 s5 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr5 s5 s6 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr6 s6 s7 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr7 s7 s8 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr8 s8 s9 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr9 s9 s10 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr10 s10 s11 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr11 s11 s12 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr12 s12 s13 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr13 s13 s14 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr14 s14 s15 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr15 s15 vref1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr16 vref1 s17 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr17 s17 s18 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr18 s18 s19 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr19 s19 s20 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr20 s20 s21 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr21 s21 s22 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr22 s22 s23 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr23 s23 s24 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr24 s24 s25 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr25 s25 s26 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr26 s26 s27 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr27 s27 s28 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr28 s28 s29 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr29 s29 s30 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr30 s30 s31 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xr31 s31 bot vss sky130_fd_pr__res_high_po w=1.41 l=3.15

.ends trim_string
