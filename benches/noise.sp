* noise: read noise of the column at highest gain, a .noise estimate with CDS weighting

.include ../cells/column.spice
.include common/supplies.inc
.include common/sources.inc

* This is an estimate. ngspice has no periodic noise analysis, so the clocked column is replaced by
* three DC operating points (signal sample, reset sample, read) with the clocks held as levels, and
* eupax.noise_post combines their spectra. gm and C of the memories come from node voltages and
* the ADC current, so the bench runs on extracted netlists too.

* SETTING
* Vsd 120 mV, x2, code 16 (tap_n16 low, every other tap high)
.param vref1 = 1.43
.csparam supply = {vdd}
.csparam reset_level = {vrst}
.csparam vsd_setting = {vref2 - vref1}

* COLUMN
xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en gsel_q
+ taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ tapl taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ rst shs shr rd iout column_analog

* LOGIC LEVELS
vgsel gsel_q 0 {vdd}
vtaph taph 0 {vdd}
vtapl tapl 0 0

* CLOCKS AS LEVELS
ven en_s 0 {vdd}
ren en_s en 1k
vshs shs_s 0 0
rshs shs_s shs 1k
vshr shr_s 0 0
rshr shr_s shr 1k
vrstc rst_s 0 0
rrst rst_s rst 1k
vrd rd_s 0 0
rrd rd_s rd 1k

* BIASES, PHOTODIODE AND ADC
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xpd pd 0 bench_photodiode
xadc iout 0 bench_adc

* HOLDS
* pd and the memory gates (both halves of each memory sample at x2) float in the line, so each
* gets a DC path of 1 Gohm from a source that the control block sets to the level it must hold.
* Their noise is a bench artefact and is left out of every sum, as is that of the ADC's 100 ohm
* and the photodiode's shot noise, which on this hold would be set by the 1 Gohm.
vpdhold pdhold 0 0.65
rpdhold pdhold pd 1g
vsighold sighold 0 1
rsighold sighold xcol.xmem.siggate 1g
rsigholdb sighold xcol.xmem.siggateb 1g
vouthold outhold 0 0.6
routhold outhold xcol.xmem.outgate 1g
routholdb outhold xcol.xmem.outgateb 1g

* KLU breaks .noise
.options sparse

* DC HOLDS OF THE SAMPLED BIAS LINES
* In a line the amplifier's bias lines are sampled when shs rises and held; here shs is a level,
* so 1 Gohm from each diode holds the line at its sampled value. The held lines' noise is a
* constant of the line, which CDS removes, so these holds are left out of the sums too.
rholdn xcol.xamp.nbias xcol.xamp.nbiash 1g
rholdp xcol.xamp.pbias xcol.xamp.pbiash 1g

* The latch that holds them is set from shs rising until en falls, so it is held set through the
* reset sample and the read too.
vlatch latchset 0 {vdd}
rlatch latchset xcol.xamp.hold 10k

.control
set wr_vecnames
set wr_singlescale
set numdgt = 6

* Only the output noise is used; the input source just has to exist.
alter @vref1s[acmag] = 1

* Figures live in the const plot, so they outlast the destroy after each analysis.
let level = 0
let pd_set = 0
let hold_set = 0
let ipix_low = 0
let ipix_high = 0
let gate_low = 0
let gate_high = 0
let pixel_gain_us = 0
let iout_gain_us = 0
let gate_slope = 0
let sig_gate = 0
let out_gate = 0
let gm_sig_us = 0
let gm_out_us = 0
let cap_sig_pf = 0
let cap_out_pf = 0
let vsd_shs_mv = 0
let vsd_shr_mv = 0
let pd_step = 0
let pd_shs = 0
let iread_ua = 0
let sig_error_mv = 0
let out_error_mv = 0
let out_gate_step = 0
let step_set = 0
let bias_error_mv = 0
let bias_low = 0
let hold_ohm = @rsighold[resistance]
let adc_ohm = @r.xadc.radc[resistance]
let vsd_setting_mv = 1000 * vsd_setting
echo "adc_ohm = $&adc_ohm"
echo "vsd_setting_mv = $&vsd_setting_mv"

foreach pd_level 0.65 0.15
  let level = $pd_level
  if level > 0.5
    set light = dark
  else
    set light = full
  end

  * SIGNAL SAMPLE
  * en and shs high, pd at its level; one correction takes out the drop of leakage on 1 Gohm
  alter @vshs[dc] = $&supply
  alter @vshr[dc] = 0
  alter @vrstc[dc] = 0
  alter @vrd[dc] = 0
  alter @vpdhold[dc] = $&level
  op
  let pd_set = 2 * level - v(pd)
  destroy all

  * pixel current and signal memory gate 10 mV either side of pd's level
  let pd_step = pd_set - 0.01
  alter @vpdhold[dc] = $&pd_step
  op
  let ipix_low = -i(vref2s)
  let gate_low = v(xcol.xmem.siggate)
  destroy all
  let pd_step = pd_set + 0.01
  alter @vpdhold[dc] = $&pd_step
  op
  let ipix_high = -i(vref2s)
  let gate_high = v(xcol.xmem.siggate)
  destroy all
  let pixel_gain_us = 2e6 * abs(ipix_low - ipix_high) / 0.02
  let gate_slope = (gate_high - gate_low) / 0.02

  alter @vpdhold[dc] = $&pd_set
  op
  let sig_gate = v(xcol.xmem.siggate)
  let vsd_shs_mv = 1000 * (v(vref2) - v(xcol.sense))
  let pd_shs = v(pd)
  let bias_error_mv = 1000 * abs(v(xcol.xamp.nbiash) - v(xcol.xamp.nbias))
  let bias_low = v(xcol.xamp.nbias)
  destroy all
  if bias_error_mv > 10
    echo "error: the held bias line is off its diode by $&bias_error_mv mV"
    quit 1
  end
  if bias_low < 0.3
    echo "error: the amplifier's bias line is at $&bias_low V"
    quit 1
  end

  * two runs, so the cosine of the weighting is sampled finely above 100 kHz
  noise v(xcol.xmem.siggate) vref1s dec 20 1 100k 1
  setplot noise1
  wrdata noise_{$light}_shs_low.txt all
  destroy all
  noise v(xcol.xmem.siggate) vref1s lin 199 100k 10meg 1
  setplot noise1
  wrdata noise_{$light}_shs_high.txt all
  destroy all

  * RESET SAMPLE
  * en, shr and rst high, pd reset, the signal memory's gate held at its sampled voltage
  alter @vshs[dc] = 0
  alter @vshr[dc] = $&supply
  alter @vrstc[dc] = $&supply
  alter @vpdhold[dc] = $&reset_level
  alter @vsighold[dc] = $&sig_gate
  op
  let hold_set = 2 * sig_gate - v(xcol.xmem.siggate)
  destroy all
  alter @vsighold[dc] = $&hold_set
  op
  let out_gate = v(xcol.xmem.outgate)
  let vsd_shr_mv = 1000 * (v(vref2) - v(xcol.sense))
  let sig_error_mv = 1000 * (v(xcol.xmem.siggate) - sig_gate)
  destroy all

  * the output gate for a signal gate 1 mV lower, for the signal memory's gm further down
  let step_set = hold_set - 1m
  alter @vsighold[dc] = $&step_set
  op
  let out_gate_step = v(xcol.xmem.outgate)
  destroy all
  alter @vsighold[dc] = $&hold_set
  op
  destroy all

  noise v(xcol.xmem.outgate) vref1s dec 20 1 100k 1
  setplot noise1
  wrdata noise_{$light}_shr_low.txt all
  destroy all
  noise v(xcol.xmem.outgate) vref1s lin 199 100k 10meg 1
  setplot noise1
  wrdata noise_{$light}_shr_high.txt all
  destroy all

  * READ
  * en and rd high, both memory gates held; the ADC current is v(iout) over its 100 ohm
  alter @vshr[dc] = 0
  alter @vrstc[dc] = 0
  alter @vrd[dc] = $&supply
  alter @vouthold[dc] = $&out_gate
  op
  let hold_set = 2 * out_gate - v(xcol.xmem.outgate)
  destroy all
  alter @vouthold[dc] = $&hold_set
  op
  let iread_ua = -1e6 * i(v.xadc.viadc)
  let out_error_mv = 1000 * (v(xcol.xmem.outgate) - out_gate)
  destroy all

  * Each memory's transconductance is its read current's change for a held gate 1 mV off: the
  * output gate directly, the signal gate through the output memory that samples its current.
  * The storage capacitance is that of the held gates at 1 kHz, each fed through its 1 Gohm.
  let step_set = hold_set + 1m
  alter @vouthold[dc] = $&step_set
  op
  let gm_out_us = 1e3 * (-1e6 * i(v.xadc.viadc) - iread_ua)
  destroy all
  let step_set = hold_set + out_gate_step - out_gate
  alter @vouthold[dc] = $&step_set
  op
  let gm_sig_us = 1e3 * (-1e6 * i(v.xadc.viadc) - iread_ua)
  destroy all
  alter @vouthold[dc] = $&hold_set
  alter @vsighold[acmag] = 1
  alter @vouthold[acmag] = 1
  alter @vref1s[acmag] = 0
  ac lin 1 1k 1k
  let cap_sig_pf = 1e12 / (2 * pi * 1e3 * hold_ohm) * (1 / abs(v(xcol.xmem.siggate)) + 1 / abs(v(xcol.xmem.siggateb)))
  let cap_out_pf = 1e12 / (2 * pi * 1e3 * hold_ohm) * (1 / abs(v(xcol.xmem.outgate)) + 1 / abs(v(xcol.xmem.outgateb)))
  destroy all
  alter @vsighold[acmag] = 0
  alter @vouthold[acmag] = 0
  alter @vref1s[acmag] = 1
  op
  destroy all

  noise v(iout) vref1s dec 20 1 10meg 1
  setplot noise1
  wrdata noise_{$light}_rd.txt all
  destroy all
  alter @vrd[dc] = 0

  * Gain at iout: the signal gate's slope against pd times the read current's change for a
  * signal gate 1 mV lower. Both fall as pd falls, so a positive gain is the right sign.
  let iout_gain_us = gate_slope * gm_sig_us

  echo "pd_shs_v_{$light} = $&pd_shs"
  echo "vsd_shs_mv_{$light} = $&vsd_shs_mv"
  echo "vsd_shr_mv_{$light} = $&vsd_shr_mv"
  echo "pixel_gain_us_{$light} = $&pixel_gain_us"
  echo "iout_gain_us_{$light} = $&iout_gain_us"
  echo "gm_sig_us_{$light} = $&gm_sig_us"
  echo "cap_sig_pf_{$light} = $&cap_sig_pf"
  echo "gm_out_us_{$light} = $&gm_out_us"
  echo "cap_out_pf_{$light} = $&cap_out_pf"
  echo "iread_ua_{$light} = $&iread_ua"
  echo "hold_error_sig_mv_{$light} = $&sig_error_mv"
  echo "hold_error_out_mv_{$light} = $&out_error_mv"
end
.endc

.end
