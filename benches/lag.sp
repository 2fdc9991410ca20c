* lag: a dark line after a full-scale line, against a dark line after a dark line

.include ../cells/column.spice
.include common/line.inc
.include common/supplies.inc
.include common/sources.inc

* SETTINGS AND LIGHT
* Lowest, mid and highest gain in turn, at code 16, each in a transient of its own on the analog
* column with the logic's outputs as levels. Line 1 is dark, line 2 full scale, lines 3 and 4
* dark; the lag is line 3's output less line 4's, in % of line 2's less line 4's.
.param tstart = 0.5u
.param gain_select = 0
.param trel = {tstart + 7.955u}

xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en gsel_q
+ taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ tapl taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ rst shs shr rd iout column_analog
vgsel gsel_q 0 {gain_select * vdd}
vtaph taph 0 {vdd}
vtapl tapl 0 0

xpd pd 0 bench_photodiode
vlevel level 0 pwl(0 0 {trel} 0 {trel + 1n} 1 {trel + tline} 1 {trel + tline + 1n} 0)
xlight pd level 0 bench_light
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc

.ic v(pd)={vrst}

.csparam tfirst = {tstart}
.csparam tstep = {tline}
.csparam tstop = {tstart + 3 * tline + 8u}

.control
let worst = 0
* numeric points, because a string test in a control block compares vectors
foreach point 1 2 3
  if $point = 1
    set setting = low
    alterparam vref1 = 1.525
    alterparam gain_select = 0
  end
  if $point = 2
    set setting = mid
    alterparam vref1 = 1.478
    alterparam gain_select = 0
  end
  if $point = 3
    set setting = high
    alterparam vref1 = 1.43
    alterparam gain_select = 1
  end
  reset
  save v(pd) i(v.xadc.viadc)
  tran 10n $&tstop 0 100n
  let iout = -i(v.xadc.viadc)
  foreach line 2 3 4
    let start = tfirst + ($line - 1) * tstep
    let trd0 = start + 6.3e-6
    let trd1 = start + 7.4e-6
    meas tran iout_$line avg iout from=$&trd0 to=$&trd1
  end
  let lag = 100 * (iout_3 - iout_4) / (iout_2 - iout_4)
  echo "lag_pct_{$setting} = $&lag"
  if abs(lag) > worst
    let worst = abs(lag)
  end
  destroy all
end
echo "lag_pct = $&worst"
.endc
.end
