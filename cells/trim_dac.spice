* 5-bit trim string DAC of one column, vref1t = vref1 - (code - 16) mV: the string and one set of
* taps. Its leaves, trim_string and trim_taps, come from the run's cells, as the other blocks do.

.subckt trim_dac vdd vss en ib_dac vref1 vref1t
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7
+ tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15
+ tap_n16 tap_n17 tap_n18 tap_n19 tap_n20 tap_n21 tap_n22 tap_n23
+ tap_n24 tap_n25 tap_n26 tap_n27 tap_n28 tap_n29 tap_n30 tap_n31

xstring vdd vss en ib_dac vref1
+ top s1 s2 s3 s4 s5 s6 s7
+ s8 s9 s10 s11 s12 s13 s14 s15
+ s17 s18 s19 s20 s21 s22 s23 s24
+ s25 s26 s27 s28 s29 s30 s31 trim_string
xtaps vdd vref1t
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7
+ tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15
+ tap_n16 tap_n17 tap_n18 tap_n19 tap_n20 tap_n21 tap_n22 tap_n23
+ tap_n24 tap_n25 tap_n26 tap_n27 tap_n28 tap_n29 tap_n30 tap_n31
+ top s1 s2 s3 s4 s5 s6 s7
+ s8 s9 s10 s11 s12 s13 s14 s15
+ vref1 s17 s18 s19 s20 s21 s22 s23
+ s24 s25 s26 s27 s28 s29 s30 s31 trim_taps

.ends trim_dac
