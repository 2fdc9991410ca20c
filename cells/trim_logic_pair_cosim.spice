* trim_logic_pair in Icarus Verilog through d_cosim, with its input and output bridges
* Both columns' logic runs in one d_cosim instance, because an Icarus library holds one simulation
* a process and a second instance of trim_logic_cosim stops the run.

.subckt trim_logic_pair_cosim vdd vss en rst_n gsel_a trim_a0 trim_a1 trim_a2 trim_a3 trim_a4
+ gsel_b trim_b0 trim_b1 trim_b2 trim_b3 trim_b4
+ gsel_q_a tap_na0 tap_na1 tap_na2 tap_na3 tap_na4 tap_na5 tap_na6
+ tap_na7 tap_na8 tap_na9 tap_na10 tap_na11 tap_na12 tap_na13 tap_na14
+ tap_na15 tap_na16 tap_na17 tap_na18 tap_na19 tap_na20 tap_na21 tap_na22
+ tap_na23 tap_na24 tap_na25 tap_na26 tap_na27 tap_na28 tap_na29 tap_na30
+ tap_na31
+ gsel_q_b tap_nb0 tap_nb1 tap_nb2 tap_nb3 tap_nb4 tap_nb5 tap_nb6
+ tap_nb7 tap_nb8 tap_nb9 tap_nb10 tap_nb11 tap_nb12 tap_nb13 tap_nb14
+ tap_nb15 tap_nb16 tap_nb17 tap_nb18 tap_nb19 tap_nb20 tap_nb21 tap_nb22
+ tap_nb23 tap_nb24 tap_nb25 tap_nb26 tap_nb27 tap_nb28 tap_nb29 tap_nb30
+ tap_nb31

* INPUTS
* As in trim_logic_cosim: one threshold at mid-rail, the module's port order, vectors MSB first.
ain
+ [en rst_n gsel_a trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 gsel_b trim_b4 trim_b3 trim_b2 trim_b1 trim_b0]
+ [d_en d_rst_n d_gsel_a d_trim_a4 d_trim_a3 d_trim_a2 d_trim_a1 d_trim_a0 d_gsel_b d_trim_b4 d_trim_b3 d_trim_b2 d_trim_b1 d_trim_b0] bridge_in
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p

* LOGIC
alogic [d_en d_rst_n d_gsel_a d_trim_a4 d_trim_a3 d_trim_a2 d_trim_a1 d_trim_a0 d_gsel_b d_trim_b4 d_trim_b3 d_trim_b2 d_trim_b1 d_trim_b0]
+ [
+ d_gsel_q_a d_tap_na31 d_tap_na30 d_tap_na29 d_tap_na28 d_tap_na27 d_tap_na26 d_tap_na25
+ d_tap_na24 d_tap_na23 d_tap_na22 d_tap_na21 d_tap_na20 d_tap_na19 d_tap_na18 d_tap_na17
+ d_tap_na16 d_tap_na15 d_tap_na14 d_tap_na13 d_tap_na12 d_tap_na11 d_tap_na10 d_tap_na9
+ d_tap_na8 d_tap_na7 d_tap_na6 d_tap_na5 d_tap_na4 d_tap_na3 d_tap_na2 d_tap_na1
+ d_tap_na0 d_gsel_q_b d_tap_nb31 d_tap_nb30 d_tap_nb29 d_tap_nb28 d_tap_nb27 d_tap_nb26
+ d_tap_nb25 d_tap_nb24 d_tap_nb23 d_tap_nb22 d_tap_nb21 d_tap_nb20 d_tap_nb19 d_tap_nb18
+ d_tap_nb17 d_tap_nb16 d_tap_nb15 d_tap_nb14 d_tap_nb13 d_tap_nb12 d_tap_nb11 d_tap_nb10
+ d_tap_nb9 d_tap_nb8 d_tap_nb7 d_tap_nb6 d_tap_nb5 d_tap_nb4 d_tap_nb3 d_tap_nb2
+ d_tap_nb1 d_tap_nb0
+ ] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_logic_pair.vvp"]

* OUTPUTS
aout
+ [
+ d_gsel_q_a d_tap_na31 d_tap_na30 d_tap_na29 d_tap_na28 d_tap_na27 d_tap_na26 d_tap_na25
+ d_tap_na24 d_tap_na23 d_tap_na22 d_tap_na21 d_tap_na20 d_tap_na19 d_tap_na18 d_tap_na17
+ d_tap_na16 d_tap_na15 d_tap_na14 d_tap_na13 d_tap_na12 d_tap_na11 d_tap_na10 d_tap_na9
+ d_tap_na8 d_tap_na7 d_tap_na6 d_tap_na5 d_tap_na4 d_tap_na3 d_tap_na2 d_tap_na1
+ d_tap_na0 d_gsel_q_b d_tap_nb31 d_tap_nb30 d_tap_nb29 d_tap_nb28 d_tap_nb27 d_tap_nb26
+ d_tap_nb25 d_tap_nb24 d_tap_nb23 d_tap_nb22 d_tap_nb21 d_tap_nb20 d_tap_nb19 d_tap_nb18
+ d_tap_nb17 d_tap_nb16 d_tap_nb15 d_tap_nb14 d_tap_nb13 d_tap_nb12 d_tap_nb11 d_tap_nb10
+ d_tap_nb9 d_tap_nb8 d_tap_nb7 d_tap_nb6 d_tap_nb5 d_tap_nb4 d_tap_nb3 d_tap_nb2
+ d_tap_nb1 d_tap_nb0
+ ]
+ [
+ gsel_q_a tap_na31 tap_na30 tap_na29 tap_na28 tap_na27 tap_na26 tap_na25
+ tap_na24 tap_na23 tap_na22 tap_na21 tap_na20 tap_na19 tap_na18 tap_na17
+ tap_na16 tap_na15 tap_na14 tap_na13 tap_na12 tap_na11 tap_na10 tap_na9
+ tap_na8 tap_na7 tap_na6 tap_na5 tap_na4 tap_na3 tap_na2 tap_na1
+ tap_na0 gsel_q_b tap_nb31 tap_nb30 tap_nb29 tap_nb28 tap_nb27 tap_nb26
+ tap_nb25 tap_nb24 tap_nb23 tap_nb22 tap_nb21 tap_nb20 tap_nb19 tap_nb18
+ tap_nb17 tap_nb16 tap_nb15 tap_nb14 tap_nb13 tap_nb12 tap_nb11 tap_nb10
+ tap_nb9 tap_nb8 tap_nb7 tap_nb6 tap_nb5 tap_nb4 tap_nb3 tap_nb2
+ tap_nb1 tap_nb0
+ ] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=300p t_fall=300p

.ends trim_logic_pair_cosim
