* linearity: CDS output at nine light levels, mid gain, whole column with its logic

.include ../cells/column.spice
.include common/line.inc
.include common/supplies.inc
.include common/sources.inc
.include common/pins.inc

* SETTING AND LIGHT
* Mid gain (Vsd 72 mV, x1, code 16). Line 1 is dark and unmeasured; lines 2 to 10 step from dark
* to full scale in eighths. The light of line n starts at the release of the shutter reset of
* line n - 1.
.param tstart = 0.5u
.param vref1 = 1.478
.param code = 16
.param gain2 = 0
.param trel = {tstart + 7.955u}

xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en rst_n gsel trim0 trim1 trim2 trim3 trim4
+ rst shs shr rd iout column

xpd pd 0 bench_photodiode
vlevel level 0 pwl(0 0 {trel + tline} 0
+ {trel + tline + 1n} 0.125 {trel + 2 * tline} 0.125
+ {trel + 2 * tline + 1n} 0.25 {trel + 3 * tline} 0.25
+ {trel + 3 * tline + 1n} 0.375 {trel + 4 * tline} 0.375
+ {trel + 4 * tline + 1n} 0.5 {trel + 5 * tline} 0.5
+ {trel + 5 * tline + 1n} 0.625 {trel + 6 * tline} 0.625
+ {trel + 6 * tline + 1n} 0.75 {trel + 7 * tline} 0.75
+ {trel + 7 * tline + 1n} 0.875 {trel + 8 * tline} 0.875
+ {trel + 8 * tline + 1n} 1)
xlight pd level 0 bench_light
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc

.ic v(pd)={vrst}

.csparam tfirst = {tstart + tline}
.csparam tstep = {tline}
.csparam tstop = {tstart + 9 * tline + 8u}

.control
save v(pd) i(v.xadc.viadc)
tran 10n $&tstop 0 100n
let iout = -i(v.xadc.viadc)
let index = 0
foreach line 1 2 3 4 5 6 7 8 9
  let start = tfirst + index * tstep
  let tshs = start + 3.5e-6
  let tshr = start + 5.9e-6
  let trd0 = start + 6.3e-6
  let trd1 = start + 7.4e-6
  meas tran pd_shs_$line find v(pd) at=$&tshs
  meas tran pd_shr_$line find v(pd) at=$&tshr
  meas tran iout_$line avg iout from=$&trd0 to=$&trd1
  let index = index + 1
end
.endc
.end
