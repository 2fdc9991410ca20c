* 3T current-mode gain pixel

.subckt pixel pd rst vrst vref2 sense gate col vss

* reset
* long enough to keep the off-state leak small at 85 C, reset settles in a few ns
xmrst vrst rst pd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* transconductor in triode
* lvt, because the regular pfet sits below threshold at reset. A short channel balances velocity
* saturation at the bright end against the droop toward dark: DC nonlinearity at 72 mV is 0.8 to
* 1.5% of full scale over the corners and crossings, against 2.6% at L 2.8. W/L 1 gives 7 uA at
* full scale and Vsd 120 mV (tt), the power budget's pixel current.
xmtr sense pd vref2 vref2 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* select and regulated cascode
* gm/ID near 15 at 9 uA keeps the gate above 0.6 V at full scale, x2, code 31 (ss_cold)
xmsel col gate sense vref2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends pixel
