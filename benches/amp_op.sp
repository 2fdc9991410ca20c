* amp_op: vsd_amp operating point in the column, headroom, open-loop gain and Msel gate

.include ../cells/column.spice
.include common/supplies.inc
.include common/sources.inc

* OPERATING POINT
.param gain_select = 1
.param pd_level = 0.15
.param code = 31

* COLUMN UNDER TEST
xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en gsel_q
+ tap_n0 taph taph taph taph taph taph taph taph taph taph taph taph taph taph taph
+ tap_n16 taph taph taph taph taph taph taph taph taph taph taph taph taph taph tap_n31
+ rst shs shr rd iout column_analog

* BENCH SOURCES
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc

* photodiode level fed through 100 Mohm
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

* LOGIC LEVELS
* tap_n of the code low, every other tap high
vgsel gsel_q 0 {gain_select * vdd}
vtaph taph 0 {vdd}
vtap0 tap_n0 0 {code == 0 ? 0 : vdd}
vtap16 tap_n16 0 {code == 16 ? 0 : vdd}
vtap31 tap_n31 0 {code == 31 ? 0 : vdd}

* DC HOLDS OF THE SAMPLED BIAS LINES
* In a line the amplifier's bias lines are sampled when shs rises and held; here shs is a level,
* so 1 Gohm from each diode holds the line at its sampled value.
rholdn xcol.xamp.nbias xcol.xamp.nbiash 1g
rholdp xcol.xamp.pbias xcol.xamp.pbiash 1g

.control
let worst_high = 10
let worst_low = 10

* code 31 at highest gain (vref1 1.43 V, vref1t about 1.415 V, Vsd 135 mV, x2) at dark, full
* scale and pd at 0 V, then code 0 at lowest gain (vref1 1.525 V, vref1t about 1.541 V, x1)
foreach case 1 2 3 4 5
  if $case = 1
    set point = code31_dark
    alterparam vref1 = 1.43
    alterparam code = 31
    alterparam gain_select = 1
    alterparam pd_level = 0.65
  end
  if $case = 2
    set point = code31_full
    alterparam pd_level = 0.15
  end
  if $case = 3
    set point = code31_pd0
    alterparam pd_level = 0
  end
  if $case = 4
    set point = code0_dark
    alterparam vref1 = 1.525
    alterparam code = 0
    alterparam gain_select = 0
    alterparam pd_level = 0.65
  end
  if $case = 5
    set point = code0_full
    alterparam pd_level = 0.15
  end
  reset
  op

  * saturation margin of every biased device
  * a device that cannot be read keeps the negative preset and fails the row
  let margin = 10
  foreach device xmtail xmin1 xmin2 xmsink xmref xmpbias
    let vds = -1
    let vds = abs(@m.xcol.xamp.{$device}.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xcol.xamp.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    if vds - vdsat < margin
      let margin = vds - vdsat
      set tightest = $device
    end
  end
  foreach device xmload1 xmload2 xmdrive xmpdiode xmkeep
    let vds = -1
    let vds = abs(@m.xcol.xamp.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vdsat = abs(@m.xcol.xamp.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if vds - vdsat < margin
      let margin = vds - vdsat
      set tightest = $device
    end
  end
  let margin_mv = margin * 1000
  let gate_v = v(xcol.gate)
  let vref1t_v = v(xcol.vref1t)
  let vsd_mv = 1000 * (v(vref2) - v(xcol.sense))
  echo "headroom_mv_{$point} = $&margin_mv"
  echo "gate_v_{$point} = $&gate_v"
  echo "vref1t_v_{$point} = $&vref1t_v"
  echo "vsd_mv_{$point} = $&vsd_mv"
  echo "tightest device at {$point}: $tightest"

  if $case < 4
    if margin < worst_low
      let worst_low = margin
    end
  else
    if margin < worst_high
      let worst_high = margin
    end
  end

  * open-loop gain from the amplifier's own input difference to its output, in the closed loop
  if $case = 2
    alter @vref1s[acmag] = 1
    ac dec 10 1 100
    let gain = v(xcol.gate) / (v(xcol.vref1t) - v(xcol.sense))
    let gain_db = real(db(gain[0]))
    echo "open_loop_gain_db = $&gain_db"
    alter @vref1s[acmag] = 0
  end
  if $case = 3
    echo "msel_gate_v = $&gate_v"
  end
  destroy all
end

* vref1t near 1.415 V (code 31) and 1.541 V (code 0); the names keep the design review's levels
let headroom_low = worst_low * 1000
let headroom_high = worst_high * 1000
echo "headroom_mv_vref1t_1414 = $&headroom_low"
echo "headroom_mv_vref1t_1541 = $&headroom_high"
.endc

.end
