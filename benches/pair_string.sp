* pair_string: shared trim string settling with both columns on it, codes far apart and centred

.include common/supplies.inc
.include common/sources.inc
.include ../cells/column_pair.spice

* SETTING
* Highest gain (vref1 1.43 V, x2), where the string settles slowest: at ss_cold 0.99 us, against
* 0.93 us at mid gain and 0.46 us at lowest gain.
.param vref1 = 1.43

* PAIR UNDER TEST
* The analog pair, with each column's taps and gsel_q driven by sources in place of its logic.
* The sources step the taps at en's rising edge with the bridges' 300 ps ramps, as the register
* does when the code changes.
xpair vdd 0 vref2 vref1 vrst ib_dac en rst shs shr rd
+ pd_a ib_amp_a ib_ped_a gsel_q iout_a
+ tapa0 taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ tapa16 taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ pd_b ib_amp_b ib_ped_b gsel_q iout_b
+ taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ tapb16 taph taph taph taph taph taph taph taph taph taph taph taph taph taph tapb31
+ column_pair_analog

* BENCH SOURCES
xbdac ib_dac vdd 0 bench_bias
xbampa ib_amp_a vdd 0 bench_bias
xbampb ib_amp_b vdd 0 bench_bias
xbpeda ib_ped_a vdd 0 bench_bias
xbpedb ib_ped_b vdd 0 bench_bias
xadca iout_a 0 bench_adc
xadcb iout_b 0 bench_adc

* PIXELS
* Both dark, each pd held at the reset level through 100 Mohm, so each amplifier regulates its
* pixel's Vsd into the mirror and its input pair loads vref1t as in a line.
xpda pd_a 0 bench_photodiode
xpdb pd_b 0 bench_photodiode
rpdfeeda pd_feed pd_a 100meg
rpdfeedb pd_feed pd_b 100meg
vpdlevel pd_feed 0 {vrst}

* PHASE CLOCKS
* rst, shs, shr and rd stay low. With shs low the amplifiers' bias lines stay on their diodes and
* the memories are parked, as in the first 1.6 us of a line.
vlow low_s 0 0
rrst low_s rst 1k
rshs low_s shs 1k
rshr low_s shr 1k
rrd low_s rd 1k

* ENABLE
* Windows of 2 us every 3 us from 1 us, through 1 kohm. The windows after the first start from
* 1 us of power-down rather than a line's 117 us, and read no faster than the first, which starts
* from the power-down operating point.
ven en_s 0 pulse(0 {vdd} 1u 1n 1n 2u 3u)
ren en_s en 1k

* TAPS
* Code 16 in both columns until the first window, codes 0 (a) and 31 (b) in windows 0 and 1, and
* code 16 again in windows 2 and 3. Windows 0 and 2 start with a tap change, 1 and 3 without.
vtaph taph 0 {vdd}
vtapa0 tapa0 0 pwl(0 {vdd} 1u {vdd} {1u + 300p} 0 7u 0 {7u + 300p} {vdd})
vtapa16 tapa16 0 pwl(0 0 1u 0 {1u + 300p} {vdd} 7u {vdd} {7u + 300p} 0)
vtapb31 tapb31 0 pwl(0 {vdd} 1u {vdd} {1u + 300p} 0 7u 0 {7u + 300p} {vdd})
vtapb16 tapb16 0 pwl(0 0 1u 0 {1u + 300p} {vdd} 7u {vdd} {7u + 300p} 0)

vgsel gsel_q 0 {vdd}

* Gear, as in the one-column DAC bench, where trapezoidal steps of a few ns left a false
* capacitor current after each edge that pulled vref1t by up to 0.3 mV.
.options method=gear

.control
save v(vref1) v(xpair.xcola.vref1t) v(xpair.xcolb.vref1t)
tran 1n 12.5u 0 20n

* A transient that stopped early leaves the windows unread.
let last = time[length(time) - 1]
if last < 12.49e-6
  echo "error: the transient stopped at $&last s"
  quit 1
end

linearize v(vref1) v(xpair.xcola.vref1t) v(xpair.xcolb.vref1t)

* WINDOWS
* Window k starts at 1 us + 3k us and is read at 1.95 us, before en falls.
let tstep = time[1] - time[0]
let out_a_mv = (v(xpair.xcola.vref1t) - v(vref1)) * 1000
let out_b_mv = (v(xpair.xcolb.vref1t) - v(vref1)) * 1000
let ideal_a_mv = vector(4) * 0
let ideal_b_mv = vector(4) * 0
let ideal_a_mv[0] = 16
let ideal_a_mv[1] = 16
let ideal_b_mv[0] = -15
let ideal_b_mv[1] = -15
let settle_a = vector(4)
let settle_b = vector(4)
let level_a_mv = vector(4)
let level_b_mv = vector(4)
let tolerance_mv = 0.05

let k = 0
while k < 4
  let start = 1e-6 + k * 3e-6
  let read = floor((start + 1.95e-6) / tstep + 0.5)
  let window = (time gt start) and (time lt start + 1.95e-6)
  let level_a_mv[k] = out_a_mv[read]
  let level_b_mv[k] = out_b_mv[read]
  let outside_a = window * (abs(out_a_mv - out_a_mv[read]) gt tolerance_mv)
  let outside_b = window * (abs(out_b_mv - out_b_mv[read]) gt tolerance_mv)
  let settle_a[k] = vecmax(outside_a * (time - start))
  let settle_b[k] = vecmax(outside_b * (time - start))
  let k = k + 1
end

* FIGURES
* vref1t - vref1 is (16 - code) mV, so code 0 reads +16 mV and code 31 -15 mV.
let settle_us_a = vecmax(settle_a) * 1e6
let settle_us_b = vecmax(settle_b) * 1e6
let settle_us = settle_us_a
if settle_us_b > settle_us_a
  let settle_us = settle_us_b
end
let error_a_mv = vecmax(abs(level_a_mv - ideal_a_mv))
let error_b_mv = vecmax(abs(level_b_mv - ideal_b_mv))
let dac_error_mv = error_a_mv
if error_b_mv > error_a_mv
  let dac_error_mv = error_b_mv
end
let code0_a_mv = level_a_mv[1]
let code31_b_mv = level_b_mv[1]
let code16_a_mv = level_a_mv[3]
let code16_b_mv = level_b_mv[3]

echo "settle_us_a = $&settle_us_a"
echo "settle_us_b = $&settle_us_b"
echo "settle_us = $&settle_us"
echo "dac_error_mv = $&dac_error_mv"
echo "code0_a_mv = $&code0_a_mv"
echo "code31_b_mv = $&code31_b_mv"
echo "code16_a_mv = $&code16_a_mv"
echo "code16_b_mv = $&code16_b_mv"
.endc
.end
