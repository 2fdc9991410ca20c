* first_line: the first lines after power-up, and after a change of gsel, against a settled line

.include ../cells/column.spice
.include common/line.inc
.include common/supplies.inc
.include common/sources.inc

* SETTINGS AND LIGHT
* Four lines of mid-scale light from the power-up operating point, then a dark line, at lowest
* gain (code 0, Vsd 9 mV, where the memories are slowest) and at highest gain (code 16), each in a
* transient of its own on the analog column with the logic's outputs as levels. Each of lines 1
* to 3 is judged against line 4, in % of full scale, twice line 4's output less line 5's.
* Two more runs at Vsd 120 mV switch gsel from x1 to x2 before line 3, where the memories' second
* halves start from their x1 park: five lines of mid-scale light and a dark line, then six dark
* lines. Lines 3 and 4, the first and second at x2, are judged against line 5, in % of the
* mid-scale run's full scale.
.param tstart = 0.5u
.param gain_select = 0
.param gain_start = 0
.param tswitch = 1
.param code = 0
.param light = 0.5
.param lit_lines = 4
.param trel = {tstart + 7.955u}

xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en gsel_q
+ tap0 taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ tap16 taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ rst shs shr rd iout column_analog
vgsel gsel_q 0 pwl(0 {gain_start * vdd} {tswitch} {gain_start * vdd} {tswitch + 1n} {gain_select * vdd})
vtaph taph 0 {vdd}
vtap0 tap0 0 {code == 0 ? 0 : vdd}
vtap16 tap16 0 {code == 16 ? 0 : vdd}

* pd starts at the level that the light leaves it at in a line
xpd pd 0 bench_photodiode
vlevel level 0 pwl(0 {light} {trel + (lit_lines - 1) * tline} {light} {trel + (lit_lines - 1) * tline + 1n} 0)
xlight pd level 0 bench_light
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc

.ic v(pd)={vrst - 0.5 * light}

.csparam tfirst = {tstart}
.csparam tstep = {tline}

.control
let worst_second = 0
let worst_switch = 0
let full_switch = 0
let tswitch_x2 = tfirst + 2 * tstep - 60u
foreach point 1 2 3 4
  let lines = 5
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
    alterparam lit_lines = 5
    let lines = 6
  end
  if $point = 4
    set setting = switch_dark
    alterparam light = 0
    let lines = 6
  end
  reset
  save i(v.xadc.viadc)
  let tstop = tfirst + lines * tstep + 8u
  tran 10n $&tstop 0 100n
  let iout = -i(v.xadc.viadc)
  let line = 1
  let outputs = vector(6) * 0
  let iout_line = -1
  while line <= lines
    let trd0 = tfirst + (line - 1) * tstep + 6.3e-6
    let trd1 = tfirst + (line - 1) * tstep + 7.4e-6
    meas tran iout_line avg iout from=$&trd0 to=$&trd1
    if iout_line < 0
      echo "error: line $&line of the $setting run has no read current"
      quit 1
    end
    let outputs[line - 1] = iout_line
    let iout_line = -1
    let line = line + 1
  end

  if $point < 3
    let full = 2 * (outputs[3] - outputs[4])
    let error1 = 100 * (outputs[0] - outputs[3]) / full
    let error2 = 100 * (outputs[1] - outputs[3]) / full
    let error3 = 100 * (outputs[2] - outputs[3]) / full
    echo "first_line_error_pct_{$setting} = $&error1"
    echo "second_line_error_pct_{$setting} = $&error2"
    echo "third_line_error_pct_{$setting} = $&error3"
    if abs(error2) > worst_second
      let worst_second = abs(error2)
    end
  else
    if $point = 3
      let full_switch = 2 * (outputs[4] - outputs[5])
    end
    let error1 = 100 * (outputs[2] - outputs[4]) / full_switch
    let error2 = 100 * (outputs[3] - outputs[4]) / full_switch
    echo "first_line_error_pct_{$setting} = $&error1"
    echo "second_line_error_pct_{$setting} = $&error2"
    if abs(error2) > worst_switch
      let worst_switch = abs(error2)
    end
  end
  destroy all
end
echo "second_line_error_pct = $&worst_second"
echo "switch_second_line_error_pct = $&worst_switch"
.endc
.end
