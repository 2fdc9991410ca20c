* glint: lines of light three and ten times full scale at the largest current, and the dark lines after them

.include ../cells/column.spice
.include common/line.inc
.include common/supplies.inc
.include common/sources.inc

* SETTING AND LIGHT
* Highest gain at code 31 (Vsd 135 mV, x2), where the pixel gives its largest current, on the
* analog column with the logic's outputs as levels. Lines 1 and 2 are dark and unmeasured, line 3
* dark, line 4 full scale, line 5 three times and line 6 ten times full scale, lines 7 and 8 dark.
* At ss_cold a dark line after one unmeasured line is still 0.03% of full scale from a settled one.
* Each line's light changes inside the shutter reset of the line before, because ten times full
* scale falling a few ns after the release would already move the next line's pd by 0.2 mV.
.param tstart = 0.5u
.param vref1 = 1.43
.param trel = {tstart + 7.8u}

xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en gsel_q
+ taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph tapl
+ rst shs shr rd iout column_analog
vgsel gsel_q 0 {vdd}
vtaph taph 0 {vdd}
vtapl tapl 0 0

xpd pd 0 bench_photodiode
vlevel level 0 pwl(0 0 {trel + 2 * tline} 0 {trel + 2 * tline + 1n} 1 {trel + 3 * tline} 1
+ {trel + 3 * tline + 1n} 3 {trel + 4 * tline} 3 {trel + 4 * tline + 1n} 10 {trel + 5 * tline} 10
+ {trel + 5 * tline + 1n} 0)
xlight pd level 0 bench_light
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc

.ic v(pd)={vrst}

.csparam tfirst = {tstart}
.csparam tstep = {tline}
.csparam tstop = {tstart + 7 * tline + 8u}

.control
save v(pd) v(xcol.gate) v(antibloom) i(vref2s) i(v.xadc.viadc)
tran 10n $&tstop 0 100n
let ipix = -i(vref2s)
let iout = -i(v.xadc.viadc)

* Currents are averaged over the last 0.2 us of each sampling phase and over rd.
foreach line 3 4 5 6 7 8
  let start = tfirst + ($line - 1) * tstep
  let tshs0 = start + 3.29e-6
  let tshs = start + 3.49e-6
  let tshr0 = start + 5.69e-6
  let tshr = start + 5.89e-6
  let trd0 = start + 6.3e-6
  let trd1 = start + 7.4e-6
  meas tran isig_$line avg ipix from=$&tshs0 to=$&tshs
  meas tran irst_$line avg ipix from=$&tshr0 to=$&tshr
  meas tran iout_$line avg iout from=$&trd0 to=$&trd1
  meas tran pd_shs_$line find v(pd) at=$&tshs
  meas tran gate_shs_$line find v(xcol.gate) at=$&tshs
end

* lowest pd over the integrations of lines 5 and 6
let tfloor0 = tfirst + 3 * tstep + 8e-6
let tfloor1 = tfirst + 5 * tstep + 3.5e-6
meas tran pd_floor min v(pd) from=$&tfloor0 to=$&tfloor1
meas tran antibloom_level avg v(antibloom) from=$&tfloor0 to=$&tfloor1

* figures
* Outputs are changes from the settled dark line 3; full scale is line 4's. The transfer error
* sets each bright line's output against twice its change in (isig - irst) at the pixel, so a
* mirror or memory that leaves its region shows there.
let full = iout_4 - iout_3
let ratio_3x = (iout_5 - iout_3) / full
let ratio_10x = (iout_6 - iout_3) / full
let ratio = ratio_3x
if ratio_10x < ratio
  let ratio = ratio_10x
end
let first_dark = 100 * (iout_7 - iout_3) / full
let recovery = abs(first_dark)
let second = 100 * (iout_8 - iout_3) / full
let signal_3 = isig_3 - irst_3
let transfer_full = 100 * (full - 2 * (isig_4 - irst_4 - signal_3)) / full
let transfer_3x = 100 * (iout_5 - iout_3 - 2 * (isig_5 - irst_5 - signal_3)) / full
let transfer_10x = 100 * (iout_6 - iout_3 - 2 * (isig_6 - irst_6 - signal_3)) / full
let gate_low = gate_shs_5
if gate_shs_6 < gate_low
  let gate_low = gate_shs_6
end
let full_ua = 1e6 * full
echo "full_scale_output_ua = $&full_ua"
echo "output_ratio_3x = $&ratio_3x"
echo "output_ratio_10x = $&ratio_10x"
echo "output_ratio = $&ratio"
echo "first_dark_pct = $&first_dark"
echo "recovery_pct = $&recovery"
echo "second_dark_pct = $&second"
echo "transfer_error_pct_full = $&transfer_full"
echo "transfer_error_pct_3x = $&transfer_3x"
echo "transfer_error_pct_10x = $&transfer_10x"
echo "msel_gate_v = $&gate_low"
echo "pd_floor_v = $&pd_floor"
echo "antibloom_level_v = $&antibloom_level"
.endc
.end
