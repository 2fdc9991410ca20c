* power: average power of the column over one 125 us line, highest gain, full-scale light

.include ../cells/column.spice
.include common/line.inc
.include common/supplies.inc
.include common/sources.inc
.include common/pins.inc

* SETTING AND LIGHT
* Highest gain (Vsd 120 mV, x2, code 16), full-scale light throughout. The second line is
* measured, so it starts from a line's state rather than the power-up operating point.
.param tstart = 0.5u
.param vref1 = 1.43
.param code = 16
.param gain2 = 1

xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en rst_n gsel trim0 trim1 trim2 trim3 trim4
+ rst shs shr rd iout column

xpd pd 0 bench_photodiode
vlevel level 0 1
xlight pd level 0 bench_light
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc

.ic v(pd)=0.165

.csparam tfrom = {tstart + tline}
.csparam tto = {tstart + 2 * tline}

.control
save v(vdd) v(vref2_s) v(vref1_s) v(vrst_s) v(xadc.adc) i(vsup) i(vref2s) i(vref1s) i(vrsts) i(v.xadc.viadc) v(pd)
tran 20n $&tto 0 100n
* Power delivered by each source of the column: supply (with the bias pins, whose sources draw
* from it), the three references and the ADC input.
let psup = -v(vdd) * i(vsup)
let pref = -v(vref2_s) * i(vref2s) - v(vref1_s) * i(vref1s) - v(vrst_s) * i(vrsts)
let pload = -v(xadc.adc) * i(v.xadc.viadc)
meas tran esup integ psup from=$&tfrom to=$&tto
meas tran eref integ pref from=$&tfrom to=$&tto
meas tran eload integ pload from=$&tfrom to=$&tto
let average_uw = (esup + eref + eload) / (tto - tfrom) * 1e6
let supply_uw = esup / (tto - tfrom) * 1e6
let reference_uw = eref / (tto - tfrom) * 1e6
let load_uw = eload / (tto - tfrom) * 1e6
let twin = tfrom + 8e-6
meas tran iwindow avg i(vsup) from=$&tfrom to=$&twin
let window_current_ua = -iwindow * 1e6
let tshs = tfrom + 3.5e-6
meas tran pd_shs find v(pd) at=$&tshs
print average_uw supply_uw reference_uw load_uw window_current_ua
.endc
.end
