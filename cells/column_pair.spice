* Eupax column pair: two columns, each with its own trim logic, code, gsel and tap switches, on
* one DAC string

.include trim_logic_pair_cosim.spice

* PAIR WITH ITS LOGIC

.subckt column_pair vdd vss vref2 vref1 vrst ib_dac en rst_n rst shs shr rd
+ pd_a ib_amp_a ib_ped_a gsel_a trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 iout_a
+ pd_b ib_amp_b ib_ped_b gsel_b trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 iout_b

* one d_cosim instance holds both columns' trim_logic
xlogic vdd vss en rst_n gsel_a trim_a0 trim_a1 trim_a2 trim_a3 trim_a4
+ gsel_b trim_b0 trim_b1 trim_b2 trim_b3 trim_b4
+ gsel_q_a
+ tap_na0 tap_na1 tap_na2 tap_na3 tap_na4 tap_na5 tap_na6 tap_na7
+ tap_na8 tap_na9 tap_na10 tap_na11 tap_na12 tap_na13 tap_na14 tap_na15
+ tap_na16 tap_na17 tap_na18 tap_na19 tap_na20 tap_na21 tap_na22 tap_na23
+ tap_na24 tap_na25 tap_na26 tap_na27 tap_na28 tap_na29 tap_na30 tap_na31
+ gsel_q_b
+ tap_nb0 tap_nb1 tap_nb2 tap_nb3 tap_nb4 tap_nb5 tap_nb6 tap_nb7
+ tap_nb8 tap_nb9 tap_nb10 tap_nb11 tap_nb12 tap_nb13 tap_nb14 tap_nb15
+ tap_nb16 tap_nb17 tap_nb18 tap_nb19 tap_nb20 tap_nb21 tap_nb22 tap_nb23
+ tap_nb24 tap_nb25 tap_nb26 tap_nb27 tap_nb28 tap_nb29 tap_nb30 tap_nb31 trim_logic_pair_cosim
xcore vdd vss vref2 vref1 vrst ib_dac en rst shs shr rd
+ pd_a ib_amp_a ib_ped_a gsel_q_a iout_a
+ tap_na0 tap_na1 tap_na2 tap_na3 tap_na4 tap_na5 tap_na6 tap_na7
+ tap_na8 tap_na9 tap_na10 tap_na11 tap_na12 tap_na13 tap_na14 tap_na15
+ tap_na16 tap_na17 tap_na18 tap_na19 tap_na20 tap_na21 tap_na22 tap_na23
+ tap_na24 tap_na25 tap_na26 tap_na27 tap_na28 tap_na29 tap_na30 tap_na31
+ pd_b ib_amp_b ib_ped_b gsel_q_b iout_b
+ tap_nb0 tap_nb1 tap_nb2 tap_nb3 tap_nb4 tap_nb5 tap_nb6 tap_nb7
+ tap_nb8 tap_nb9 tap_nb10 tap_nb11 tap_nb12 tap_nb13 tap_nb14 tap_nb15
+ tap_nb16 tap_nb17 tap_nb18 tap_nb19 tap_nb20 tap_nb21 tap_nb22 tap_nb23
+ tap_nb24 tap_nb25 tap_nb26 tap_nb27 tap_nb28 tap_nb29 tap_nb30 tap_nb31 column_pair_analog

.ends column_pair

* ANALOG PAIR
* The logic's outputs are ports here, as in column_analog.

.subckt column_pair_analog vdd vss vref2 vref1 vrst ib_dac en rst shs shr rd
+ pd_a ib_amp_a ib_ped_a gsel_q_a iout_a
+ tap_na0 tap_na1 tap_na2 tap_na3 tap_na4 tap_na5 tap_na6 tap_na7
+ tap_na8 tap_na9 tap_na10 tap_na11 tap_na12 tap_na13 tap_na14 tap_na15
+ tap_na16 tap_na17 tap_na18 tap_na19 tap_na20 tap_na21 tap_na22 tap_na23
+ tap_na24 tap_na25 tap_na26 tap_na27 tap_na28 tap_na29 tap_na30 tap_na31
+ pd_b ib_amp_b ib_ped_b gsel_q_b iout_b
+ tap_nb0 tap_nb1 tap_nb2 tap_nb3 tap_nb4 tap_nb5 tap_nb6 tap_nb7
+ tap_nb8 tap_nb9 tap_nb10 tap_nb11 tap_nb12 tap_nb13 tap_nb14 tap_nb15
+ tap_nb16 tap_nb17 tap_nb18 tap_nb19 tap_nb20 tap_nb21 tap_nb22 tap_nb23
+ tap_nb24 tap_nb25 tap_nb26 tap_nb27 tap_nb28 tap_nb29 tap_nb30 tap_nb31

xcola vdd vss vref2 vrst pd_a ib_amp_a ib_ped_a en gsel_q_a
+ tap_na0 tap_na1 tap_na2 tap_na3 tap_na4 tap_na5 tap_na6 tap_na7
+ tap_na8 tap_na9 tap_na10 tap_na11 tap_na12 tap_na13 tap_na14 tap_na15
+ tap_na16 tap_na17 tap_na18 tap_na19 tap_na20 tap_na21 tap_na22 tap_na23
+ tap_na24 tap_na25 tap_na26 tap_na27 tap_na28 tap_na29 tap_na30 tap_na31
+ top s1 s2 s3 s4 s5 s6 s7
+ s8 s9 s10 s11 s12 s13 s14 s15
+ vref1 s17 s18 s19 s20 s21 s22 s23
+ s24 s25 s26 s27 s28 s29 s30 s31 rst shs shr rd iout_a column_slice
xcolb vdd vss vref2 vrst pd_b ib_amp_b ib_ped_b en gsel_q_b
+ tap_nb0 tap_nb1 tap_nb2 tap_nb3 tap_nb4 tap_nb5 tap_nb6 tap_nb7
+ tap_nb8 tap_nb9 tap_nb10 tap_nb11 tap_nb12 tap_nb13 tap_nb14 tap_nb15
+ tap_nb16 tap_nb17 tap_nb18 tap_nb19 tap_nb20 tap_nb21 tap_nb22 tap_nb23
+ tap_nb24 tap_nb25 tap_nb26 tap_nb27 tap_nb28 tap_nb29 tap_nb30 tap_nb31
+ top s1 s2 s3 s4 s5 s6 s7
+ s8 s9 s10 s11 s12 s13 s14 s15
+ vref1 s17 s18 s19 s20 s21 s22 s23
+ s24 s25 s26 s27 s28 s29 s30 s31 rst shs shr rd iout_b column_slice
xstring vdd vss en ib_dac vref1
+ top s1 s2 s3 s4 s5 s6 s7
+ s8 s9 s10 s11 s12 s13 s14 s15
+ s17 s18 s19 s20 s21 s22 s23 s24
+ s25 s26 s27 s28 s29 s30 s31 trim_string

* estimated wire loads of the string's taps
* Each tap line runs from the string across both columns' tap switches, a column's width of
* 116 um or more of metal 2 at 0.1 fF/um.
cw_top top vss 12f
cw_s1 s1 vss 12f
cw_s2 s2 vss 12f
cw_s3 s3 vss 12f
cw_s4 s4 vss 12f
cw_s5 s5 vss 12f
cw_s6 s6 vss 12f
cw_s7 s7 vss 12f
cw_s8 s8 vss 12f
cw_s9 s9 vss 12f
cw_s10 s10 vss 12f
cw_s11 s11 vss 12f
cw_s12 s12 vss 12f
cw_s13 s13 vss 12f
cw_s14 s14 vss 12f
cw_s15 s15 vss 12f
cw_vref1 vref1 vss 12f
cw_s17 s17 vss 12f
cw_s18 s18 vss 12f
cw_s19 s19 vss 12f
cw_s20 s20 vss 12f
cw_s21 s21 vss 12f
cw_s22 s22 vss 12f
cw_s23 s23 vss 12f
cw_s24 s24 vss 12f
cw_s25 s25 vss 12f
cw_s26 s26 vss 12f
cw_s27 s27 vss 12f
cw_s28 s28 vss 12f
cw_s29 s29 vss 12f
cw_s30 s30 vss 12f
cw_s31 s31 vss 12f

.ends column_pair_analog

* COLUMN SLICE
* One column without the DAC string, whose 32 taps (t0 to t31, codes 0 to 31) are ports: the
* leaves and the estimated wire loads of column_analog in the column's netlist, with the string
* taken out. tests/test_netlists.py keeps the two the same.

.subckt column_slice vdd vss vref2 vrst pd ib_amp ib_ped en gsel_q
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7
+ tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15
+ tap_n16 tap_n17 tap_n18 tap_n19 tap_n20 tap_n21 tap_n22 tap_n23
+ tap_n24 tap_n25 tap_n26 tap_n27 tap_n28 tap_n29 tap_n30 tap_n31
+ t0 t1 t2 t3 t4 t5 t6 t7
+ t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 rst shs shr rd iout

xpix pd rst vrst vref2 sense gate col vss pixel
xamp vdd vss en shs ib_amp vref1t sense gate vsd_amp
xmir col cds gsel_q vdd vss mirror
xmem vdd vss en shs shr rd gsel_q ib_ped cds iout cds_memory
xtaps vdd vref1t
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7
+ tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15
+ tap_n16 tap_n17 tap_n18 tap_n19 tap_n20 tap_n21 tap_n22 tap_n23
+ tap_n24 tap_n25 tap_n26 tap_n27 tap_n28 tap_n29 tap_n30 tap_n31
+ t0 t1 t2 t3 t4 t5 t6 t7
+ t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 trim_taps

* estimated wire loads, as in column_analog
cw_sense sense vss 5f
cw_gate gate vss 10f
cw_col col vss 20f
cw_cds cds vss 10f
cw_vref1t vref1t vss 15f
cw_pd pd vss 2f

.ends column_slice
