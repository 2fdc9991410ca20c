* SUPPLIES AND REFERENCES
* Source impedances of the system: vref2 10 ohm (its drop enters Vsd directly), vref1 1 kohm,
* vrst 100 ohm. vsup and the reference sources are read by the power bench.

.param vref1 = 1.478

vsup vdd 0 {vdd}
vref2s vref2_s 0 {vref2}
rref2 vref2_s vref2 10
vref1s vref1_s 0 {vref1}
rref1 vref1_s vref1 1k
vrsts vrst_s 0 {vrst}
rrsts vrst_s vrst 100
