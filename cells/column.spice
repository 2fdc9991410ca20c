* Eupax column: the leaf blocks wired, with the trim logic, and estimated wire loads

.include trim_logic_cosim.spice
.include trim_dac.spice

* COLUMN WITH ITS LOGIC

.subckt column vdd vss vref2 vref1 vrst pd ib_amp ib_dac ib_ped en rst_n gsel trim0 trim1 trim2
+ trim3 trim4 rst shs shr rd iout

xlogic vdd vss en rst_n gsel trim0 trim1 trim2 trim3 trim4 gsel_q tap_n0 tap_n1 tap_n2 tap_n3
+ tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15
+ tap_n16 tap_n17 tap_n18 tap_n19 tap_n20 tap_n21 tap_n22 tap_n23 tap_n24 tap_n25 tap_n26
+ tap_n27 tap_n28 tap_n29 tap_n30 tap_n31 trim_logic_cosim
xcore vdd vss vref2 vref1 vrst pd ib_amp ib_dac ib_ped en gsel_q tap_n0 tap_n1 tap_n2 tap_n3
+ tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15
+ tap_n16 tap_n17 tap_n18 tap_n19 tap_n20 tap_n21 tap_n22 tap_n23 tap_n24 tap_n25 tap_n26
+ tap_n27 tap_n28 tap_n29 tap_n30 tap_n31 rst shs shr rd iout column_analog

.ends column

* ANALOG COLUMN
* The logic's outputs are ports here, so small-signal benches, in which the logic is static,
* can hold them at the levels it drives.

.subckt column_analog vdd vss vref2 vref1 vrst pd ib_amp ib_dac ib_ped en gsel_q tap_n0 tap_n1
+ tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13
+ tap_n14 tap_n15 tap_n16 tap_n17 tap_n18 tap_n19 tap_n20 tap_n21 tap_n22 tap_n23 tap_n24
+ tap_n25 tap_n26 tap_n27 tap_n28 tap_n29 tap_n30 tap_n31 rst shs shr rd iout

xpix pd rst vrst vref2 sense gate col vss pixel
xamp vdd vss en shs ib_amp vref1t sense gate vsd_amp
xmir col cds gsel_q vdd vss mirror
xmem vdd vss en shs shr rd gsel_q ib_ped cds iout cds_memory
xdac vdd vss en ib_dac vref1 vref1t tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7
+ tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15 tap_n16 tap_n17 tap_n18 tap_n19
+ tap_n20 tap_n21 tap_n22 tap_n23 tap_n24 tap_n25 tap_n26 tap_n27 tap_n28 tap_n29 tap_n30
+ tap_n31 trim_dac

* estimated wire loads
* The leaves are drawn and extracted one by one; the wiring between them is not drawn, so it is
* loaded here. Metal 1 to 3 over field at about 0.1 fF/um, for the blocks stacked as drawn
* (amplifier 55 um, mirror 12 um, memory 93 um tall, at most 103 um wide): sense 50 um,
* gate 100 um, col 200 um, cds 100 um, vref1t 150 um, pd 20 um.
cw_sense sense vss 5f
cw_gate gate vss 10f
cw_col col vss 20f
cw_cds cds vss 10f
cw_vref1t vref1t vss 15f
cw_pd pd vss 2f

.ends column_analog
