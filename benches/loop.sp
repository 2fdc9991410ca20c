* loop: Vsd loop gain of the column, broken between vsd_amp and the Msel gate

.include common/supplies.inc
.include common/sources.inc
.include ../cells/trim_dac.spice

* OPERATING POINT
* vref1 comes from supplies.inc; x2 goes with the 120 mV setting
.param gain_select = 0
.param pd_level = 0.65
.param code = 16

* COLUMN UNDER TEST
* The leaves of column_analog are wired here, because its gate net cannot be broken from outside.
* Code 16 (tap_n16 low) or code 0 (tap_n0 low), every other tap high.
xpix pd rst vrst vref2 sense gate col 0 pixel
xamp vdd 0 en shs ib_amp vref1t sense amp_out vsd_amp
xmir col cds gsel_q vdd 0 mirror
xmem vdd 0 en shs shr rd gsel_q ib_ped cds iout cds_memory
xdac vdd 0 en ib_dac vref1 vref1t
+ tap0 taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ tap16 taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph trim_dac

* estimated wire loads, the same as in column_analog
cw_sense sense 0 5f
cw_gate gate 0 10f
cw_col col 0 20f
cw_cds cds 0 10f
cw_vref1t vref1t 0 15f
cw_pd pd 0 2f

* LOOP BREAK
* The 0 V source keeps the DC loop closed. The loop gain is combined from one voltage-injection
* and one current-injection run at the same operating point (Middlebrook double injection).
vbreak gate amp_out dc 0 ac 0
ibreak 0 gate dc 0 ac 0

* BENCH SOURCES
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc

* photodiode, its level fed through 100 Mohm so that pd floats at loop frequencies as in a line
xpd pd 0 bench_photodiode
rpdfeed pd_feed pd 100meg
vpdlevel pd_feed 0 {pd_level}

* STATIC CONTROLS
* en and shs high: the signal memory tracks, as when Vsd is sampled
ven en_s 0 {vdd}
ren en_s en 1k
vshs shs_s 0 {vdd}
rshs shs_s shs 1k
vshr shr_s 0 0
rshr shr_s shr 1k
vrstc rst_s 0 0
rrstc rst_s rst 1k
vrd rd_s 0 0
rrd rd_s rd 1k
vgsel gsel_q 0 {gain_select * vdd}
vtaph taph 0 {vdd}
vtap0 tap0 0 {code == 0 ? 0 : vdd}
vtap16 tap16 0 {code == 16 ? 0 : vdd}

* DC HOLDS OF THE SAMPLED BIAS LINES
* In a line the amplifier's bias lines are sampled when shs rises and held; here shs is a level,
* so 1 Gohm from each diode holds the line at its sampled value.
rholdn xamp.nbias xamp.nbiash 1g
rholdp xamp.pbias xamp.pbiash 1g

.control
set wr_vecnames
set wr_singlescale
let worst_pm = 1000
let worst_ugf = 1e12

* Vsd 25 mV x1 and 120 mV x2, dark and full scale, at code 16; then the most starved point,
* dark at lowest gain and code 0 (Vsd 9 mV), printed apart
foreach point 1 2 3 4 5
  if $point < 3
    set setting = 25
    alterparam vref1 = 1.525
    alterparam gain_select = 0
  else
    set setting = 120
    alterparam vref1 = 1.43
    alterparam gain_select = 1
  end
  if $point = 5
    set setting = 25
    alterparam vref1 = 1.525
    alterparam gain_select = 0
  end
  alterparam code = 16
  alterparam pd_level = 0.65
  set light = dark
  if $point = 2
    alterparam pd_level = 0.15
    set light = full
  end
  if $point = 4
    alterparam pd_level = 0.15
    set light = full
  end
  if $point = 5
    alterparam code = 0
    set light = dark_code0
  end
  reset
  op
  let vsd_mv = 1000 * (v(vref2) - v(sense))
  echo "loop_vsd_mv_{$setting}_{$light} = $&vsd_mv"

  * voltage injection
  alter @vbreak[acmag] = 1
  alter @ibreak[acmag] = 0
  ac dec 40 10 1g
  let tv = -v(amp_out) / v(gate)
  set voltage_plot = $curplot

  * current injection
  alter @vbreak[acmag] = 0
  alter @ibreak[acmag] = 1
  ac dec 40 10 1g
  let ti = i(vbreak) / (1 - i(vbreak))

  * loop gain from the two ratios
  let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  wrdata loop_{$setting}_{$light}.txt loop_db loop_deg
  let dc_gain_db = real(loop_db[0])

  * a failed measure leaves these presets, which fail the row
  let ugf = -1
  let phase_at_ugf = -1000
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_at_ugf find loop_deg at=$&ugf
  let margin = 180 + phase_at_ugf
  * A phase that rises through the band, as when wiring couples a held bias line back into the
  * loop, unwraps to a margin above 180 degrees; it fails the row.
  if margin > 180
    let margin = -1000
  end
  let ugf_mhz = ugf / 1e6

  echo "loop_gain_db_{$setting}_{$light} = $&dc_gain_db"
  echo "unity_gain_mhz_{$setting}_{$light} = $&ugf_mhz"
  echo "phase_margin_deg_{$setting}_{$light} = $&margin"
  if $point < 5
    if margin < worst_pm
      let worst_pm = margin
    end
    if ugf < worst_ugf
      let worst_ugf = ugf
    end
  end
  destroy all
end

echo "phase_margin_deg = $&worst_pm"
let worst_ugf_mhz = worst_ugf / 1e6
echo "unity_gain_mhz = $&worst_ugf_mhz"
.endc

.end
