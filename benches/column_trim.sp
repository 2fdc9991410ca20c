* column_trim: trim code and gain select through the logic, and a change inside a line

.include ../cells/column.spice
.include common/line.inc
.include common/supplies.inc
.include common/sources.inc

* reltol 1e-3 moved the gain-ratio error by 0.002% and no Vsd step against 1e-4 at tt, against
* limits of 5% and 5 mV, and takes a quarter less time
.option reltol=1e-3

* LINES
* Mid gain reference (vref1 1.478 V), mid-scale light from line 2 on. An unmeasured dark line at
* code 16, x1 comes first.
*   line 1  dark,  code 16, x1
*   line 2  mid,   code 16, x1
*   line 3  mid,   code 0,  x1   (Vsd 56 mV)
*   line 4  mid,   code 31, x1   (Vsd 87 mV)
*   line 5  mid,   code 16, x2
*   line 6  mid,   code 16, x1, with trim set to 31 and gsel to x2 between its shs and shr
*   line 7  mid,   code 31, x2, taken at line 7's enable
* Pins change in the power-down gap, except the change of line 6.
.param tstart = 0.5u
.param tfirst = {tstart + tline}
.param vref1 = 1.478
.param trel = {tfirst + 7.955u}
.param tgap = 60u
.param t3 = {tfirst + tline + tgap}
.param t4 = {tfirst + 2 * tline + tgap}
.param t5 = {tfirst + 3 * tline + tgap}
.param t6 = {tfirst + 4 * tline + tgap}
.param t6in = {tfirst + 5 * tline + 3.55u}

vrstn rst_n_s 0 pwl(0 0 0.2u 0 {0.2u + 1n} {vdd})
rrstn rst_n_s rst_n 1k

* code 16 (10000), 0, 31 (11111), 16, 16, then 31 inside line 6
vtrim4 trim4_s 0 pwl(0 {vdd} {t3} {vdd} {t3 + 1n} 0 {t4} 0 {t4 + 1n} {vdd})
vtrim3 trim3_s 0 pwl(0 0 {t4} 0 {t4 + 1n} {vdd} {t5} {vdd} {t5 + 1n} 0 {t6in} 0 {t6in + 1n} {vdd})
vtrim2 trim2_s 0 pwl(0 0 {t4} 0 {t4 + 1n} {vdd} {t5} {vdd} {t5 + 1n} 0 {t6in} 0 {t6in + 1n} {vdd})
vtrim1 trim1_s 0 pwl(0 0 {t4} 0 {t4 + 1n} {vdd} {t5} {vdd} {t5 + 1n} 0 {t6in} 0 {t6in + 1n} {vdd})
vtrim0 trim0_s 0 pwl(0 0 {t4} 0 {t4 + 1n} {vdd} {t5} {vdd} {t5 + 1n} 0 {t6in} 0 {t6in + 1n} {vdd})
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

* x2 for line 5, back to x1 for line 6's enable, x2 again inside line 6
vgsel gsel_s 0 pwl(0 0 {t5} 0 {t5 + 1n} {vdd} {t6} {vdd} {t6 + 1n} 0 {t6in} 0 {t6in + 1n} {vdd})
rgsel gsel_s gsel 1k

xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en rst_n gsel trim0 trim1 trim2 trim3 trim4
+ rst shs shr rd iout column

xpd pd 0 bench_photodiode
vlevel level 0 pwl(0 0 {trel} 0 {trel + 1n} 0.5)
xlight pd level 0 bench_light
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc

.ic v(pd)={vrst}

.csparam tfirst = {tfirst}
.csparam tstep = {tline}
.csparam tstop = {tfirst + 6 * tline + 8u}

.control
save v(pd) i(v.xadc.viadc) v(vref2) v(xcol.xcore.sense) v(xcol.gsel_q)
tran 10n $&tstop 0 100n
let iout = -i(v.xadc.viadc)
let vsd = v(vref2) - v(xcol.xcore.sense)
let index = 0
foreach line 1 2 3 4 5 6 7
  let start = tfirst + index * tstep
  let tshs = start + 3.5e-6
  let tshr = start + 5.9e-6
  let trd0 = start + 6.3e-6
  let trd1 = start + 7.4e-6
  meas tran pd_shs_$line find v(pd) at=$&tshs
  meas tran pd_shr_$line find v(pd) at=$&tshr
  meas tran iout_$line avg iout from=$&trd0 to=$&trd1
  meas tran vsd_shs_$line find vsd at=$&tshs
  meas tran vsd_shr_$line find vsd at=$&tshr
  meas tran gsel_q_$line find v(xcol.gsel_q) at=$&tshr
  let index = index + 1
end
.endc
.end
