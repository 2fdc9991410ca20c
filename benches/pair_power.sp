* pair_power: average power of the column pair over one 125 us line, highest gain, full-scale light

.include ../cells/column_pair.spice
.include common/line.inc
.include common/supplies.inc
.include common/sources.inc

* SETTING AND LIGHT
* Highest gain (Vsd 120 mV, x2, code 16) and full-scale light in both columns. The second line is
* measured, so it starts from a line's state rather than the power-up operating point.
.param tstart = 0.5u
.param vref1 = 1.43

* PAIR UNDER TEST
* The analog pair, with both columns' taps at code 16 and gsel_q at x2 held by sources in place of
* the logic, which draws nothing from vdd in the one-column bench either, because its bridges
* drive from ground.
xpair vdd 0 vref2 vref1 vrst ib_dac en rst shs shr rd
+ pd_a ib_amp_a ib_ped_a gsel_q iout_a
+ taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ tap16 taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ pd_b ib_amp_b ib_ped_b gsel_q iout_b
+ taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ tap16 taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ column_pair_analog

vtaph taph 0 {vdd}
vtap16 tap16 0 0
vgsel gsel_q 0 {vdd}

* full-scale light in both
vlevel level 0 1
xpda pd_a 0 bench_photodiode
xpdb pd_b 0 bench_photodiode
xlighta pd_a level 0 bench_light
xlightb pd_b level 0 bench_light

* BENCH SOURCES
* The string's bias source draws from vdd through an ammeter of its own, so its share can be read.
vdacpin vdd vdd_dac 0
xbdac ib_dac vdd_dac 0 bench_bias
xbampa ib_amp_a vdd 0 bench_bias
xbampb ib_amp_b vdd 0 bench_bias
xbpeda ib_ped_a vdd 0 bench_bias
xbpedb ib_ped_b vdd 0 bench_bias
xadca iout_a 0 bench_adc
xadcb iout_b 0 bench_adc

.ic v(pd_a)=0.165 v(pd_b)=0.165

* A looser reltol than the project's 1e-4, because the pair runs two columns for two lines. At tt
* the pair's average power came within 0.001 uW of the 1e-4 run, in three quarters of its time.
.option reltol=1e-3

.csparam tfrom = {tstart + tline}
.csparam tto = {tstart + 2 * tline}

.control
save v(vdd) v(vref2_s) v(vref1_s) v(vrst_s) v(xadca.adc) v(xadcb.adc)
save i(vsup) i(vref2s) i(vref1s) i(vrsts) i(v.xadca.viadc) i(v.xadcb.viadc) i(vdacpin)
save @m.xpair.xstring.xmsrc1.msky130_fd_pr__pfet_01v8[id]
save @m.xpair.xstring.xmsrc2.msky130_fd_pr__pfet_01v8[id]
save @m.xpair.xstring.xmpd.msky130_fd_pr__pfet_01v8[id]
tran 20n $&tto 0 100n

* A measure past a transient that stopped early clips to its end and still returns a value.
let last = time[length(time) - 1]
if last < tto - 1e-9
  echo "error: the transient stopped at $&last s"
  quit 1
end

* POWER
* Power delivered by each source of the pair: supply (with the bias pins, whose sources draw from
* it), the three references and both ADC inputs.
let psup = -v(vdd) * i(vsup)
let pref = -v(vref2_s) * i(vref2s) - v(vref1_s) * i(vref1s) - v(vrst_s) * i(vrsts)
let pload = -v(xadca.adc) * i(v.xadca.viadc) - v(xadcb.adc) * i(v.xadcb.viadc)

* string supply
* The string draws from vdd through its source pair (1 uA into the top) and the source's diode
* (0.5 uA). Their drain currents stand for it, because the string shares vdd with both columns.
let istring = @m.xpair.xstring.xmsrc1.msky130_fd_pr__pfet_01v8[id]
let istring = istring + @m.xpair.xstring.xmsrc2.msky130_fd_pr__pfet_01v8[id]
let istring = istring + @m.xpair.xstring.xmpd.msky130_fd_pr__pfet_01v8[id]
let pstring = v(vdd) * istring
let pdacpin = v(vdd) * i(vdacpin)

* A failed measure keeps the value set here, which no line can give.
let esup = 1
let eref = 1
let eload = 1
let estring = 1
let edacpin = 1
meas tran esup integ psup from=$&tfrom to=$&tto
meas tran eref integ pref from=$&tfrom to=$&tto
meas tran eload integ pload from=$&tfrom to=$&tto
meas tran estring integ pstring from=$&tfrom to=$&tto
meas tran edacpin integ pdacpin from=$&tfrom to=$&tto
if esup = 1 or eref = 1 or eload = 1 or estring = 1 or edacpin = 1
  echo "error: an energy of the line was not measured"
  quit 1
end

* FIGURES
let tline_s = tto - tfrom
let average_uw = (esup + eref + eload) / tline_s * 1e6
let average_per_column_uw = average_uw / 2
let supply_uw = esup / tline_s * 1e6
let reference_uw = eref / tline_s * 1e6
let load_uw = eload / tline_s * 1e6
let string_uw = estring / tline_s * 1e6
let dac_pin_uw = edacpin / tline_s * 1e6
let twin = tfrom + 8e-6
let iwindow = 1
let iidle = 1
meas tran iwindow avg i(vsup) from=$&tfrom to=$&twin
meas tran iidle avg i(vsup) from=$&twin to=$&tto
if iwindow = 1 or iidle = 1
  echo "error: a supply current of the line was not measured"
  quit 1
end
let window_current_ua = -iwindow * 1e6
let idle_current_na = -iidle * 1e9
print average_uw average_per_column_uw supply_uw reference_uw load_uw string_uw dac_pin_uw
print window_current_ua idle_current_na
.endc
.end
