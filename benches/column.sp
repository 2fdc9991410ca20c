* column: dark, mid-scale and full-scale lines of the whole column with its logic, at mid gain

.include ../cells/column.spice
.include common/line.inc
.include common/supplies.inc
.include common/sources.inc
.include common/pins.inc

* SETTING AND LIGHT
* Mid gain, x1, code 16. Line 1 is dark and unmeasured, so the measured lines start from a line's
* state rather than the power-up operating point. Line 2 is dark; the light of line 3 (mid-scale)
* and line 4 (full scale) starts at the release of the shutter reset of the line before.
.param tstart = 0.5u
.param vref1 = 1.478
.param code = 16
.param gain2 = 0
.param trel = {tstart + 7.955u}
.param t2 = {tstart + tline}
.param t3 = {tstart + 2 * tline}
.param t4 = {tstart + 3 * tline}

xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en rst_n gsel trim0 trim1 trim2 trim3 trim4
+ rst shs shr rd iout column

xpd pd 0 bench_photodiode
vlevel level 0 pwl(0 0 {trel + tline} 0 {trel + tline + 1n} 0.5 {trel + 2 * tline} 0.5
+ {trel + 2 * tline + 1n} 1)
xlight pd level 0 bench_light
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc

.ic v(pd)={vrst}

.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam tstop = {t4 + 8u}

.control
save v(pd) v(vref2) v(xcol.xcore.sense) i(vref2s) i(v.xadc.viadc)
tran 10n $&tstop 0 100n
let ipix = -i(vref2s)
let iout = -i(v.xadc.viadc)
let vsd = v(vref2) - v(xcol.xcore.sense)
let starts = vector(3)
let starts[0] = t2
let starts[1] = t3
let starts[2] = t4
let index = 0

* Currents are averaged over the last 0.2 us of each sampling phase, because the integration
* can make a branch current alternate from step to step while the node voltages stay smooth.
foreach line 1 2 3
  let tshs0 = starts[index] + 3.29e-6
  let tshs = starts[index] + 3.49e-6
  let tshr0 = starts[index] + 5.69e-6
  let tshr = starts[index] + 5.89e-6
  let trd0 = starts[index] + 6.3e-6
  let trd1 = starts[index] + 7.4e-6
  meas tran isig_$line avg ipix from=$&tshs0 to=$&tshs
  meas tran irst_$line avg ipix from=$&tshr0 to=$&tshr
  meas tran iout_$line avg iout from=$&trd0 to=$&trd1
  meas tran pd_shs_$line find v(pd) at=$&tshs
  meas tran pd_shr_$line find v(pd) at=$&tshr
  meas tran vsd_shs_$line find vsd at=$&tshs
  let index = index + 1
end
.endc
.end
