* startup: the self-biased cascode mirror after a 117 us power-down, dark, lowest gain, code 0

.include common/line.inc
.include common/supplies.inc
.include common/sources.inc
.include ../cells/trim_dac.spice

* SETTING
* Lowest gain (Vsd 25 mV, x1) and code 0, so Vsd is 9 mV and Msel carries little more than the
* keep-alive current. Two lines: the second starts after the 117 us power-down of a real line.
* The memory's shs rises with en here, so the mirror starts into the tracking signal memory, its
* load when its current is used. In a line the CDS node is parked until shs, at 0.53 V at dark, where
* the mirror's output carries 8% less; the parked value would be the wrong final value. The
* amplifier keeps its shs at 1.6 us, where it samples its bias lines.
.param tstart = 0.5u
.param vref1 = 1.525

* COLUMN UNDER TEST
* The leaves of column_analog are wired here, so that a 0 V source between the mirror and the
* memory carries the mirror's output; tap_n0 low, every other tap high.
xpix pd rst vrst vref2 sense gate col 0 pixel
xamp vdd 0 en shs ib_amp vref1t sense gate vsd_amp
xmir col mirout gsel_q vdd 0 mirror
vmirout mirout cds 0
xmem vdd 0 en shs_memory shr rd gsel_q ib_ped cds iout cds_memory
vshsm shsm_s 0 pwl(0 0 {tedge} {vdd} 3.5u {vdd} {3.5u + tedge} 0 {tline} 0) r=0 td={tstart}
rshsm shsm_s shs_memory 1k
xdac vdd 0 en ib_dac vref1 vref1t
+ tapl taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph trim_dac
vgsel gsel_q 0 0
vtaph taph 0 {vdd}
vtapl tapl 0 0

* estimated wire loads, the same as in column_analog
cw_sense sense 0 5f
cw_gate gate 0 10f
cw_col col 0 20f
cw_cds cds 0 10f
cw_vref1t vref1t 0 15f
cw_pd pd 0 2f

xpd pd 0 bench_photodiode
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc

.ic v(pd)={vrst}

* Gear integration, because the trapezoidal rule makes the probe's current alternate from step to
* step while the node voltages stay smooth.
.options method=gear

.csparam ten = {tstart + tline}
.csparam tend = {tstart + tline + 3.5u}

.control
save i(vmirout) v(vref2) v(sense)
tran 10n $&tend 0 100n
* the mirror sinks its output from the memory, through vmirout
let iout_mirror = -i(vmirout)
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
let vsd = v(vref2) - v(sense)
meas tran vsd_mv_final find vsd at=$&tfinal
let vsd_mv = vsd_mv_final * 1000
print final_ua vsd_mv settle_us
.endc
.end
