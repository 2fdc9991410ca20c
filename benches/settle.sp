* settle: Vsd settling of the column from power-down

.include ../cells/column.spice
.include common/supplies.inc
.include common/sources.inc
.include common/line.inc

* OPERATING POINT
.param gain_select = 0
.param pd_level = 0.65
.param code = 16

* COLUMN UNDER TEST
* code 16 (tap_n16 low) or code 0 (tap_n0 low), every other tap high
xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en gsel_q
+ tap0 taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ tap16 taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ rst shs shr rd iout column_analog

* BENCH SOURCES
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc

* photodiode, floating from its initial level
xpd pd 0 bench_photodiode
.ic v(pd)={pd_level}

* LOGIC LEVELS
vgsel gsel_q 0 {gain_select * vdd}
vtaph taph 0 {vdd}
vtap0 tap0 0 {code == 0 ? 0 : vdd}
vtap16 tap16 0 {code == 16 ? 0 : vdd}

.control
save v(vref2) v(xcol.sense) v(pd)
set wr_vecnames
set wr_singlescale
let worst_us = 0

* Vsd 25 mV x1 and 120 mV x2, dark and full scale, at code 16; then the most starved point,
* dark at lowest gain and code 0 (Vsd 9 mV), printed apart
foreach point 1 2 3 4 5
  if $point < 3
    set setting = 25
    alterparam vref1 = 1.525
    alterparam gain_select = 0
  else
    set setting = 120
    alterparam vref1 = 1.43
    alterparam gain_select = 1
  end
  let expected = $setting * 1m
  if $point = 5
    set setting = 25
    alterparam vref1 = 1.525
    alterparam gain_select = 0
    let expected = 9m
  end
  alterparam code = 16
  alterparam pd_level = 0.65
  set light = dark
  if $point = 2
    alterparam pd_level = 0.15
    set light = full
  end
  if $point = 4
    alterparam pd_level = 0.15
    set light = full
  end
  if $point = 5
    alterparam code = 0
    set light = dark_code0
  end
  reset

  * en rises at t = 0 from the power-down operating point
  tran 2n 3.6u 0 2n
  let vsd = v(vref2) - v(xcol.sense)
  wrdata settle_{$setting}_{$light}.txt vsd

  * final value just before shs rises at 1.6 us
  let final = -1
  let pd_sample = -1
  let vsd_sample = -1
  meas tran final find vsd at=1.59u
  meas tran pd_sample find v(pd) at=3.5u
  meas tran vsd_sample find vsd at=3.49u

  * The error is cut off at 1.59 us, because the signal memory's switch kicks Vsd by a few
  * percent when shs rises; that kick is reported apart, at the end of shs.
  * A missing or dead Vsd gives a failing time rather than none.
  let settle_us = 99
  if final > 0.5 * expected
    let error = abs(vsd - final) / final * (time lt 1.59u)
    let settle_time = 99u
    meas tran settle_time when error=0.01 fall=last
    let settle_us = settle_time * 1e6
  end

  let final_mv = final * 1000
  let shift_pct = 100 * (vsd_sample - final) / final
  echo "vsd_final_mv_{$setting}_{$light} = $&final_mv"
  echo "vsd_settle_us_{$setting}_{$light} = $&settle_us"
  echo "vsd_shs_shift_pct_{$setting}_{$light} = $&shift_pct"
  echo "pd_at_shs_v_{$setting}_{$light} = $&pd_sample"
  if $point < 5
    if settle_us > worst_us
      let worst_us = settle_us
    end
  end
  destroy all
end

echo "vsd_settle_us = $&worst_us"
.endc

.end
