* gain: CDS gain over the photodiode swing at the lowest and highest settings, with the logic

.include ../cells/column.spice
.include common/line.inc
.include common/sources.inc

* reltol 1e-3 left the gain ratio at 9.4879 against 9.4878 at 1e-4 (tt), against a limit of 8
.option reltol=1e-3

* SETTINGS AND LIGHT
* Lines 1 to 3: lowest gain (Vsd 25 mV, x1), unmeasured dark, dark, full scale. Lines 4 to 6:
* highest gain (Vsd 120 mV, x2), unmeasured dark, dark, full scale. vref1 and gsel change in the
* power-down gap before line 4, and the register takes gsel at line 4's enable; line 4 lets the
* second halves of the memories, parked at x1, reach a line's state before they are measured.
.param tstart = 0.5u
.param trel = {tstart + 7.955u}
.param tswitch = {tstart + 2 * tline + 60u}

* supplies and references, vref1 stepped by the system between settings
vsup vdd 0 {vdd}
vref2s vref2_s 0 {vref2}
rref2 vref2_s vref2 10
vref1s vref1_s 0 pwl(0 1.525 {tswitch} 1.525 {tswitch + 1u} 1.43)
rref1 vref1_s vref1 1k
vrsts vrst_s 0 {vrst}
rrsts vrst_s vrst 100

* logic pins: code 16, gsel stepped with vref1
vrstn rst_n_s 0 pwl(0 0 0.2u 0 {0.2u + 1n} {vdd})
rrstn rst_n_s rst_n 1k
vgsel gsel_s 0 pwl(0 0 {tswitch} 0 {tswitch + 1n} {vdd})
rgsel gsel_s gsel 1k
vtrim4 trim4_s 0 {vdd}
rtrim4 trim4_s trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en rst_n gsel trim0 trim1 trim2 trim3 trim4
+ rst shs shr rd iout column

* full-scale light for the signal samples of lines 3 and 6
xpd pd 0 bench_photodiode
vlevel level 0 pwl(0 0 {trel + tline} 0 {trel + tline + 1n} 1 {trel + 2 * tline} 1
+ {trel + 2 * tline + 1n} 0 {trel + 4 * tline} 0 {trel + 4 * tline + 1n} 1)
xlight pd level 0 bench_light
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc

.ic v(pd)={vrst}

.csparam tfirst = {tstart}
.csparam tstep = {tline}
.csparam tstop = {tstart + 5 * tline + 8u}

.control
save v(pd) i(v.xadc.viadc) v(vref2) v(xcol.xcore.sense)
tran 10n $&tstop 0 100n
let iout = -i(v.xadc.viadc)
let vsd = v(vref2) - v(xcol.xcore.sense)
foreach line 2 3 5 6
  let start = tfirst + ($line - 1) * tstep
  let tshs = start + 3.5e-6
  let tshr = start + 5.9e-6
  let trd0 = start + 6.3e-6
  let trd1 = start + 7.4e-6
  meas tran pd_shs_$line find v(pd) at=$&tshs
  meas tran pd_shr_$line find v(pd) at=$&tshr
  meas tran iout_$line avg iout from=$&trd0 to=$&trd1
  meas tran vsd_$line find vsd at=$&tshs
end
* gain in uA/V: output change over the change of pd at the signal sample
let gain_low = (iout_3 - iout_2) / (pd_shs_2 - pd_shs_3) * 1e6
let gain_high = (iout_6 - iout_5) / (pd_shs_5 - pd_shs_6) * 1e6
let ratio = gain_high / gain_low
print gain_low gain_high ratio
.endc
.end
