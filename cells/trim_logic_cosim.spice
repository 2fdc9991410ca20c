* trim_logic in Icarus Verilog through d_cosim, with its input and output bridges

.subckt trim_logic_cosim vdd vss en rst_n gsel trim0 trim1 trim2 trim3 trim4 gsel_q
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7
+ tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15
+ tap_n16 tap_n17 tap_n18 tap_n19 tap_n20 tap_n21 tap_n22 tap_n23
+ tap_n24 tap_n25 tap_n26 tap_n27 tap_n28 tap_n29 tap_n30 tap_n31

* INPUTS
* A single threshold at mid-rail, because a band between in_low and in_high reads as unknown and
* an unknown en would clock the register.
* The order follows the module's ports, and a vector port enters MSB first.
ain [en rst_n gsel trim4 trim3 trim2 trim1 trim0]
+ [d_en d_rst_n d_gsel d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] bridge_in
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p

* LOGIC
alogic [d_en d_rst_n d_gsel d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [d_gsel_q d_tap_n31 d_tap_n30 d_tap_n29 d_tap_n28 d_tap_n27 d_tap_n26 d_tap_n25
+ d_tap_n24 d_tap_n23 d_tap_n22 d_tap_n21 d_tap_n20 d_tap_n19 d_tap_n18 d_tap_n17
+ d_tap_n16 d_tap_n15 d_tap_n14 d_tap_n13 d_tap_n12 d_tap_n11 d_tap_n10 d_tap_n9
+ d_tap_n8 d_tap_n7 d_tap_n6 d_tap_n5 d_tap_n4 d_tap_n3 d_tap_n2 d_tap_n1
+ d_tap_n0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_logic.vvp"]

* OUTPUTS
* Ramps of a standard-cell driver into a few fF. The bridges drive from ground, so vss must be
* the bench's node 0.
aout
+ [d_gsel_q d_tap_n31 d_tap_n30 d_tap_n29 d_tap_n28 d_tap_n27 d_tap_n26 d_tap_n25
+ d_tap_n24 d_tap_n23 d_tap_n22 d_tap_n21 d_tap_n20 d_tap_n19 d_tap_n18 d_tap_n17
+ d_tap_n16 d_tap_n15 d_tap_n14 d_tap_n13 d_tap_n12 d_tap_n11 d_tap_n10 d_tap_n9
+ d_tap_n8 d_tap_n7 d_tap_n6 d_tap_n5 d_tap_n4 d_tap_n3 d_tap_n2 d_tap_n1
+ d_tap_n0]
+ [gsel_q tap_n31 tap_n30 tap_n29 tap_n28 tap_n27 tap_n26 tap_n25
+ tap_n24 tap_n23 tap_n22 tap_n21 tap_n20 tap_n19 tap_n18 tap_n17
+ tap_n16 tap_n15 tap_n14 tap_n13 tap_n12 tap_n11 tap_n10 tap_n9
+ tap_n8 tap_n7 tap_n6 tap_n5 tap_n4 tap_n3 tap_n2 tap_n1
+ tap_n0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=300p t_fall=300p

.ends trim_logic_cosim
