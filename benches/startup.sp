* startup: the self-biased cascode mirror after a 117 us power-down, dark, lowest gain, code 0

.include ../cells/column.spice
.include common/line.inc
.include common/supplies.inc
.include common/sources.inc
.include common/pins.inc

* SETTING
* Lowest gain (Vsd 25 mV, x1) and code 0, so Vsd is 9 mV and Msel carries little more than the
* keep-alive current. Two lines: the second starts after the 117 us power-down of a real line.
* shs rises with en here, so the mirror works into the tracking signal memory from the start,
* which is its load in a line; before 1.6 us the output node is otherwise not held.
.param tstart = 0.5u
.param vref1 = 1.525
.param code = 0
.param gain2 = 0
.param tshs = 1n

xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en rst_n gsel trim0 trim1 trim2 trim3 trim4
+ rst shs shr rd iout column

xpd pd 0 bench_photodiode
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc

.ic v(pd)={vrst}

.csparam ten = {tstart + tline}
.csparam tend = {tstart + tline + 3.5u}

.control
* The x1 output cascode's drain current is the mirror's output; the probe needs the schematic.
save @m.xcol.xcore.xmir.xmc1.msky130_fd_pr__nfet_01v8[id] v(vref2) v(xcol.xcore.sense)
tran 10n $&tend
let iout_mirror = @m.xcol.xcore.xmir.xmc1.msky130_fd_pr__nfet_01v8[id]
let tfinal = ten + 1.55e-6
meas tran final find iout_mirror at=$&tfinal

* a dead mirror gives a failing time rather than none
let settle_us = 99
if final > 100e-9
  let deviation = abs(iout_mirror - final) / final
  let late = (time gt ten) * (time lt tfinal)
  let outside = (deviation gt 0.01) * late
  let tlast = vecmax(time * outside)
  let settle_us = (tlast - ten) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
end
let final_ua = final * 1e6
let vsd = v(vref2) - v(xcol.xcore.sense)
meas tran vsd_mv_final find vsd at=$&tfinal
let vsd_mv = vsd_mv_final * 1000
print final_ua vsd_mv settle_us
.endc
.end
