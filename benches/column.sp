* column: three lines of the whole column with its logic, at mid gain

.include ../cells/column.spice
.include common/line.inc
.include common/supplies.inc
.include common/sources.inc
.include common/pins.inc

* SETTING AND LIGHT
* Mid gain, x1, code 16. Line 1 is dark from the start; the photocurrent of line 2 (mid-scale)
* and line 3 (full scale) starts at the release of the shutter reset of the line before.
.param tstart = 0.5u
.param vref1 = 1.478
.param code = 16
.param gain2 = 0
.param iph_mid = 208p
.param iph_full = 432p
.param t1 = {tstart}
.param t2 = {tstart + tline}
.param t3 = {tstart + 2 * tline}

xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en rst_n gsel trim0 trim1 trim2 trim3 trim4
+ rst shs shr rd iout column

xpd pd 0 bench_photodiode
iph pd 0 pwl(0 0 {t1 + 7.95u} 0 {t1 + 7.96u} {iph_mid} {t2 + 7.95u} {iph_mid} {t2 + 7.96u} {iph_full})
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc

.ic v(pd)={vrst}

.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam tstop = {t3 + 8u}

.control
save v(pd) v(vref2) v(xcol.xcore.sense) i(vref2s) i(v.xadc.viadc)
tran 10n $&tstop
let ipix = -i(vref2s)
let iout = -i(v.xadc.viadc)
let vsd = v(vref2) - v(xcol.xcore.sense)
let starts = vector(3)
let starts[0] = t1
let starts[1] = t2
let starts[2] = t3
let index = 0
foreach line 1 2 3
  let tshs = starts[index] + 3.49e-6
  let tshr = starts[index] + 5.89e-6
  let trd0 = starts[index] + 6.3e-6
  let trd1 = starts[index] + 7.4e-6
  meas tran isig_$line find ipix at=$&tshs
  meas tran irst_$line find ipix at=$&tshr
  meas tran iout_$line avg iout from=$&trd0 to=$&trd1
  meas tran pd_shs_$line find v(pd) at=$&tshs
  meas tran pd_shr_$line find v(pd) at=$&tshr
  meas tran vsd_shs_$line find vsd at=$&tshs
  let index = index + 1
end
.endc
.end
