* trim DAC driven through its logic: code sweep, register timing and reset

.include common/supplies.inc
.include common/sources.inc

* The logic wrapper is read here rather than listed as a cell, because $ROOT in its d_cosim
* model is filled in only in the deck and the files that it includes.
.include ../cells/trim_logic_cosim.spice
.include ../cells/trim_dac.spice

* SETTING
* Highest gain (Vsd 120 mV), where the DAC settles slowest: at ss_cold 0.991 us, against 0.925 us
* at mid gain.
.param vref1 = 1.43

* DEVICES UNDER TEST
vdac vdd vdd_dac 0
xbias ib_src vdd 0 bench_bias
vpin ib_src ib_dac 0

xlogic vdd 0 en rst_n gsel trim0 trim1 trim2 trim3 trim4 gsel_q
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7
+ tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15
+ tap_n16 tap_n17 tap_n18 tap_n19 tap_n20 tap_n21 tap_n22 tap_n23
+ tap_n24 tap_n25 tap_n26 tap_n27 tap_n28 tap_n29 tap_n30 tap_n31 trim_logic_cosim

xdac vdd_dac 0 en ib_dac vref1 vref1t
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7
+ tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15
+ tap_n16 tap_n17 tap_n18 tap_n19 tap_n20 tap_n21 tap_n22 tap_n23
+ tap_n24 tap_n25 tap_n26 tap_n27 tap_n28 tap_n29 tap_n30 tap_n31 trim_dac

* AMPLIFIER AS THE LOAD
* vref1t drives the Vsd amplifier, which shares en with the DAC and regulates the pixel's Vsd
* into the mirror as in the column, so its input pair sits on a tail that moves. The pixel is
* dark, its pd held at the reset level through 100 Mohm. shs stays low, so the amplifier's bias
* line stays on its diode; in a line shs rises 1.6 us after en, after the settling judged here.
xpix pd 0 vrst vref2 sense gate col 0 pixel
xamp vdd 0 en 0 ib_amp vref1t sense gate vsd_amp
xmir col cds gsel_q vdd 0 mirror
xbamp ib_amp vdd 0 bench_bias
xpd pd 0 bench_photodiode
rpdfeed pd_feed pd 100meg
vpdlevel pd_feed 0 {vrst}
vcds cds 0 1.1

* estimated wire loads, the same as in column_analog
cw_sense sense 0 5f
cw_gate gate 0 10f
cw_col col 0 20f
cw_vref1t vref1t 0 15f

* CLOCK AND PINS
* Windows of 2 us every 3 us from 1 us. The first runs under reset, the next 32 step the code
* from 0 to 31, and the last is cut short by rst_n. Each pin enters through 1 kohm.
ven en_s 0 pulse(0 {vdd} 1u 1n 1n 2u 3u)
ren en_s en 1k
vrstn rst_n_s 0 pwl(0 0 3.5u 0 {3.5u + 1n} {vdd} 100.5u {vdd} {100.5u + 1n} 0)
rrstn rst_n_s rst_n 1k

* The trim pins count up 1.3 us into each window, so every window sees its pins change while en
* is high and must keep the code that it took at the rising edge.
vtrim0 trim0_s 0 pulse(0 {vdd} 5.3u 1n 1n {3u - 1n} 6u)
vtrim1 trim1_s 0 pulse(0 {vdd} 8.3u 1n 1n {6u - 1n} 12u)
vtrim2 trim2_s 0 pulse(0 {vdd} 14.3u 1n 1n {12u - 1n} 24u)
vtrim3 trim3_s 0 pulse(0 {vdd} 26.3u 1n 1n {24u - 1n} 48u)
vtrim4 trim4_s 0 pulse(0 {vdd} 50.3u 1n 1n {48u - 1n} 96u)
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k
rtrim4 trim4_s trim4 1k

* gsel toggles in the same way and is high in the reset window
vgsel gsel_s 0 pulse({vdd} 0 2.3u 1n 1n {3u - 1n} 6u)
rgsel gsel_s gsel 1k

* Gear, because trapezoidal steps of a few ns left a false capacitor current after each edge
* here, which pulled vref1t by up to 0.3 mV from a steady state.
.options method=gear

.control
save v(vdd) v(vref1t) v(vref1) v(gsel_q) i(vdac) i(vpin) i(vref1s)
* A maximum step of 20 ns: with 5 ns the settling time was the same and the held levels within
* 1 nV, at a fifth more run time (tt).
tran 1n 102.5u 0 20n
linearize v(vdd) v(vref1t) v(vref1) v(gsel_q) i(vdac) i(vpin) i(vref1s)

* WINDOWS
* Window k starts at 4 us + 3k us (k = -1 for reset), is read at 1.95 us and, for the hold
* check, at 1.25 us, before the pins change. The hold read comes after the 1 us that settle_us
* allows, because the amplifier's start-up still moves vref1t by tens of uV at 0.9 us (ss_cold).
let tstep = time[1] - time[0]
let out_mv = (v(vref1t) - v(vref1)) * 1000
let code_mv = vector(32)
let settle = vector(32)
let hold = vector(32)
let vref1_current = vector(32)
let gsel_errors = 0
let tolerance_mv = 0.05

let k = 0
while k < 32
  let start = 4e-6 + k * 3e-6
  let read = floor((start + 1.95e-6) / tstep + 0.5)
  let early = floor((start + 1.25e-6) / tstep + 0.5)
  let code_mv[k] = out_mv[read]
  let hold[k] = abs(out_mv[read] - out_mv[early])
  let vref1_current[k] = abs(i(vref1s)[read])
  let window = (time gt start) and (time lt start + 1.95e-6)
  let outside = window * (abs(out_mv - out_mv[read]) gt tolerance_mv)
  let settle[k] = vecmax(outside * (time - start))
  let gsel_bit = v(gsel_q)[read] gt v(vdd)[read] / 2
  if gsel_bit ne k % 2
    let gsel_errors = gsel_errors + 1
  end
  let value = code_mv[k]
  set index = "$&k"
  echo "code{$index}_mv = $&value"
  let k = k + 1
end

* RESET
* The reset window has its pins at code 0 and gsel high, so any leak of them shows.
let reset_read = floor(2.95e-6 / tstep + 0.5)
let reset_mv = out_mv[reset_read]
if v(gsel_q)[reset_read] gt v(vdd)[reset_read] / 2
  let gsel_errors = gsel_errors + 1
end
let before_read = floor(100.45e-6 / tstep + 0.5)
let before_reset_mv = out_mv[before_read]
let reset_async_mv = out_mv[floor(101.95e-6 / tstep + 0.5)]

* FIGURES
* Steps are of Vsd, which rises as vref1t falls, so a reversed code order prints a negative step.
let steps = code_mv[0,30] - code_mv[1,31]
let step_mv = mean(steps)
let ideal_mv = 16 - vector(32)
let inl_mv = vecmax(abs(code_mv - ideal_mv))
let inl_fit_mv = vecmax(abs(code_mv - ideal_mv * step_mv))
let dnl_mv = vecmax(abs(steps - 1))
let settle_us = vecmax(settle) * 1e6
let hold_mv = vecmax(hold)
let vref1_na = vecmax(vref1_current) * 1e9

* supply and bias pin at the end of the code-16 window, and with en low just before it
let on_read = floor(53.95e-6 / tstep + 0.5)
let off_read = floor(51.99e-6 / tstep + 0.5)
let supply_ua = (i(vdac)[on_read] + i(vpin)[on_read]) * 1e6
let off_na = (i(vdac)[off_read] + i(vpin)[off_read]) * 1e9

echo "step_mv = $&step_mv"
echo "inl_mv = $&inl_mv"
echo "inl_fit_mv = $&inl_fit_mv"
echo "dnl_mv = $&dnl_mv"
echo "settle_us = $&settle_us"
echo "hold_mv = $&hold_mv"
echo "reset_mv = $&reset_mv"
echo "before_reset_mv = $&before_reset_mv"
echo "reset_async_mv = $&reset_async_mv"
echo "gsel_errors = $&gsel_errors"
echo "vref1_na = $&vref1_na"
echo "supply_ua = $&supply_ua"
echo "off_na = $&off_na"
.endc
.end
