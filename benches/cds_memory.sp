* cds_memory: CDS transfer from kit-pfet sources through the mirror, x1 and x2

.include common/line.inc
.include common/supplies.inc
.include common/sources.inc

* point under test, set by the control loop (tt pixel currents at Vsd 120 mV)
.param isig = 2.3u
.param irst = 2.3u
.param ksel = 0

* PIXEL STAND-IN
* A kit pfet whose gate steps from the signal to the reset level when rst rises, in each of two
* lines, the first unmeasured. The gate is set by a diode fed with the wanted current, so the
* levels hold at every corner.
* W 8 L 4 runs near 0.25 V overdrive at 7 uA and stays saturated with col near 0.8 V.
iref ref 0 pwl(0 {isig} 3.6u {isig} {3.6u + 20n} {irst} {tline} {irst} {tline + 20n} {isig}
+ {tline + 3.6u} {isig} {tline + 3.6u + 20n} {irst})
xref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpix pixdrain ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vpix pixdrain col 0

* keep-alive
xkeep keepdrain vdd 0 bench_bias
vkeep keepdrain col 0

* MIRROR
vgsel gsel_s 0 {ksel * vdd}
rgsel gsel_s gsel 1k
xmir col cds gsel vdd mirvss mirror
vmirvss mirvss 0 0
cw_cds cds 0 10f

* MEMORY AND ADC
xped pedsource vdd 0 bench_bias
vped pedsource ib_ped 0
xmem vdd 0 en shs shr rd gsel ib_ped cds iout cds_memory
xadc iout 0 bench_adc

.csparam tfirst = {tline}

.control
save v(cds) i(vpix) i(vkeep) i(vmirvss) i(vped) i(v.xadc.viadc)

* POINTS
* dark, mid and full at x1, then x2, then the lowest gain at dark
setplot const
let gain = vector(7)
let signal = vector(7)
let reset = vector(7)
let gain[0] = 1
let gain[1] = 1
let gain[2] = 1
let gain[3] = 2
let gain[4] = 2
let gain[5] = 2
let gain[6] = 1
let signal[0] = 2.3e-6
let signal[1] = 4.6e-6
let signal[2] = 7.1e-6
let signal[3] = 2.3e-6
let signal[4] = 4.6e-6
let signal[5] = 7.1e-6
let signal[6] = 0.57e-6
let reset[0] = 2.3e-6
let reset[1] = 2.3e-6
let reset[2] = 2.3e-6
let reset[3] = 2.3e-6
let reset[4] = 2.3e-6
let reset[5] = 2.3e-6
let reset[6] = 0.57e-6
let output = vector(7) * 0 - 1
let input_step = vector(7) * 0
let pedestal = vector(7) * 0
let cds_shs = vector(7) * 0
let cds_shr = vector(7) * 0
let memory_shs = vector(7) * 0
let point = 0

* RUNS
while point < 7
  let ksel_value = const.gain[point] - 1
  let isig_value = const.signal[point]
  let irst_value = const.reset[point]
  alterparam ksel = $&ksel_value
  alterparam isig = $&isig_value
  alterparam irst = $&irst_value
  reset
  let tstop = tfirst + 7.6u
  tran 2n $&tstop 0 100n

  * the first line brings the memories to a line's state; the second is measured
  let tshs0 = tfirst + 3.0u
  let tshs = tfirst + 3.49u
  let tshr0 = tfirst + 5.4u
  let tshr = tfirst + 5.89u
  let tped0 = tfirst + 4.0u
  let tped1 = tfirst + 5.8u
  let trd0 = tfirst + 6.3u
  let trd1 = tfirst + 7.45u

  let input = i(vpix) + i(vkeep)
  let mirror_out = i(vmirvss) - input
  let read = -i(v.xadc.viadc)
  meas tran input_shs avg input from=$&tshs0 to=$&tshs
  meas tran input_shr avg input from=$&tshr0 to=$&tshr
  meas tran read_avg avg read from=$&trd0 to=$&trd1
  meas tran pin_avg avg i(vped) from=$&tped0 to=$&tped1
  meas tran cds_end_shs find v(cds) at=$&tshs
  meas tran cds_end_shr find v(cds) at=$&tshr
  meas tran mirror_shs avg mirror_out from=$&tshs0 to=$&tshs

  let const.output[point] = read_avg
  let const.input_step[point] = input_shs - input_shr
  let const.pedestal[point] = pin_avg
  let const.cds_shs[point] = cds_end_shs
  let const.cds_shr[point] = cds_end_shr
  let const.memory_shs[point] = mirror_shs
  destroy all
  let point = point + 1
end

* FIGURES
* Each bright point's change from its dark point at iout, against k times its change in
* (Isig - Irst) at the sources, in % of that gain's full-scale k (Isig - Irst).
setplot const
if vecmin(output) < 0
  echo "error: a point has no read current"
  quit 1
end
let full_x1 = input_step[2]
let full_x2 = 2 * input_step[5]
let err_x1_mid_pct = 100 * ((output[1] - output[0]) - (input_step[1] - input_step[0])) / full_x1
let err_x1_full_pct = 100 * ((output[2] - output[0]) - (input_step[2] - input_step[0])) / full_x1
let err_x2_mid_pct = 100 * ((output[4] - output[3]) - 2 * (input_step[4] - input_step[3])) / full_x2
let err_x2_full_pct = 100 * ((output[5] - output[3]) - 2 * (input_step[5] - input_step[3])) / full_x2
let errors = vector(4)
let errors[0] = abs(err_x1_mid_pct)
let errors[1] = abs(err_x1_full_pct)
let errors[2] = abs(err_x2_mid_pct)
let errors[3] = abs(err_x2_full_pct)
let error_pct = vecmax(errors)

* dark offsets against the ib_ped pin current, the nominal pedestal
let dark_offset_x1_na = 1e9 * (output[0] - input_step[0] - pedestal[0])
let dark_offset_x2_na = 1e9 * (output[3] - 2 * input_step[3] - pedestal[3])
let dark_offset_low_na = 1e9 * (output[6] - input_step[6] - pedestal[6])

let cds_shs_x1_dark = cds_shs[0]
let cds_shs_x1_full = cds_shs[2]
let cds_shs_x2_dark = cds_shs[3]
let cds_shs_x2_full = cds_shs[5]
let cds_shs_low_dark = cds_shs[6]
let cds_shr_x1_dark = cds_shr[0]
let cds_shr_x1_full = cds_shr[2]
let cds_shr_x2_dark = cds_shr[3]
let cds_shr_x2_full = cds_shr[5]
let cds_shr_low_dark = cds_shr[6]

* signal memory current in shs, the mirror output by KCL at cds (pedestal off)
let signal_memory_low_dark_ua = 1e6 * memory_shs[6]

print error_pct err_x1_mid_pct err_x1_full_pct err_x2_mid_pct err_x2_full_pct
print dark_offset_x1_na dark_offset_x2_na dark_offset_low_na
print cds_shs_x1_dark cds_shs_x1_full cds_shs_x2_dark cds_shs_x2_full cds_shs_low_dark
print cds_shr_x1_dark cds_shr_x1_full cds_shr_x2_dark cds_shr_x2_full cds_shr_low_dark
print signal_memory_low_dark_ua
.endc

.end
