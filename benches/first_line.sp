* first_line: the first lines after power-up, and after a change of gsel, against a settled line

.include ../cells/column.spice
.include common/line.inc
.include common/supplies.inc
.include common/sources.inc

* SETTINGS AND LIGHT
* Four lines of mid-scale light from the power-up operating point, then a dark line, at lowest
* gain (code 0, Vsd 9 mV, where the memories are slowest) and at highest gain (code 16), each in a
* transient of its own on the analog column with the logic's outputs as levels. Each of lines 1
* to 3 is judged against line 4, in % of full scale, twice line 4's output less line 5's. A third
* run at Vsd 120 mV switches gsel from x1 to x2 before line 3, where the memories' second halves
* start from their x1 park.
.param tstart = 0.5u
.param gain_select = 0
.param gain_start = 0
.param tswitch = 1
.param code = 0
.param trel = {tstart + 7.955u}

xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en gsel_q
+ tap0 taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ tap16 taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ rst shs shr rd iout column_analog
vgsel gsel_q 0 pwl(0 {gain_start * vdd} {tswitch} {gain_start * vdd} {tswitch + 1n} {gain_select * vdd})
vtaph taph 0 {vdd}
vtap0 tap0 0 {code == 0 ? 0 : vdd}
vtap16 tap16 0 {code == 16 ? 0 : vdd}

* mid-scale from power-up: pd starts at the level that the light leaves it at in a line
xpd pd 0 bench_photodiode
vlevel level 0 pwl(0 0.5 {trel + 3 * tline} 0.5 {trel + 3 * tline + 1n} 0)
xlight pd level 0 bench_light
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc

.ic v(pd)=0.4

.csparam tfirst = {tstart}
.csparam tstep = {tline}
.csparam tstop = {tstart + 4 * tline + 8u}

.control
let worst_second = 0
let tswitch_x2 = tfirst + 2 * tstep - 60u
foreach point 1 2 3
  if $point = 1
    set setting = low
    alterparam vref1 = 1.525
    alterparam gain_select = 0
    alterparam gain_start = 0
    alterparam code = 0
  end
  if $point = 2
    set setting = high
    alterparam vref1 = 1.43
    alterparam gain_select = 1
    alterparam gain_start = 1
    alterparam code = 16
  end
  if $point = 3
    set setting = switch
    alterparam gain_start = 0
    alterparam tswitch = $&tswitch_x2
  end
  reset
  save i(v.xadc.viadc)
  tran 10n $&tstop 0 100n
  let iout = -i(v.xadc.viadc)
  foreach line 1 2 3 4 5
    let start = tfirst + ($line - 1) * tstep
    let trd0 = start + 6.3e-6
    let trd1 = start + 7.4e-6
    meas tran iout_$line avg iout from=$&trd0 to=$&trd1
  end
  let full = 2 * (iout_4 - iout_5)
  let error1 = 100 * (iout_1 - iout_4) / full
  let error2 = 100 * (iout_2 - iout_4) / full
  let error3 = 100 * (iout_3 - iout_4) / full
  echo "first_line_error_pct_{$setting} = $&error1"
  echo "second_line_error_pct_{$setting} = $&error2"
  echo "third_line_error_pct_{$setting} = $&error3"
  if $point < 3
    if abs(error2) > worst_second
      let worst_second = abs(error2)
    end
  end
  destroy all
end
echo "second_line_error_pct = $&worst_second"
.endc
.end
