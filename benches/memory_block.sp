* memory_block: CDS transfer of the memory alone, sunk at cds by a kit nfet mirror, x1 and x2

.include common/line.inc
.include common/supplies.inc
.include common/sources.inc

* point under test
.param isig = 2.3u
.param irst = 2.3u
.param ksel = 0

* MIRROR STAND-IN
* A kit nfet mirror sinks k times the line's current from cds, stepping from the signal to the
* reset level when rst rises, in each of two lines, the first unmeasured. W 8 L 4 keeps the
* output saturated down to about 0.4 V at 14 uA.
iref vdd ref pwl(0 {(1 + ksel) * isig} 3.6u {(1 + ksel) * isig} {3.6u + 20n} {(1 + ksel) * irst}
+ {tline} {(1 + ksel) * irst} {tline + 20n} {(1 + ksel) * isig}
+ {tline + 3.6u} {(1 + ksel) * isig} {tline + 3.6u + 20n} {(1 + ksel) * irst})
xref ref ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink sinkdrain ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsink cds sinkdrain 0
cw_cds cds 0 10f

* MEMORY AND ADC
vgsel gsel_s 0 {ksel * vdd}
rgsel gsel_s gsel 1k
xped pedsource vdd 0 bench_bias
vped pedsource ib_ped 0
xmem vdd 0 en shs shr rd gsel ib_ped cds iout cds_memory
xadc iout 0 bench_adc

.csparam tfirst = {tline}

.control
save v(cds) i(vsink) i(v.xadc.viadc)

* POINTS
* dark, mid and full scale at x1, then at x2
setplot const
let gain = vector(6)
let signal = vector(6)
let gain[0] = 1
let gain[1] = 1
let gain[2] = 1
let gain[3] = 2
let gain[4] = 2
let gain[5] = 2
let signal[0] = 2.3e-6
let signal[1] = 4.6e-6
let signal[2] = 7.1e-6
let signal[3] = 2.3e-6
let signal[4] = 4.6e-6
let signal[5] = 7.1e-6
let output = vector(6) * 0 - 1
let sunk_step = vector(6) * 0
let point = 0

* RUNS
while point < 6
  let ksel_value = const.gain[point] - 1
  let isig_value = const.signal[point]
  alterparam ksel = $&ksel_value
  alterparam isig = $&isig_value
  alterparam irst = 2.3e-6
  reset
  let tstop = tfirst + 7.6u
  * A maximum step of 100 ns, as in the line benches: with 10 ns the power-down line took most of
  * the run, and every figure came out within 0.002% of full scale of this one (tt, ss_cold, ff_hot).
  tran 2n $&tstop 0 100n

  let tshs0 = tfirst + 3.0u
  let tshs = tfirst + 3.49u
  let tshr0 = tfirst + 5.4u
  let tshr = tfirst + 5.89u
  let trd0 = tfirst + 6.3u
  let trd1 = tfirst + 7.45u

  let read = -i(v.xadc.viadc)
  meas tran sunk_shs avg i(vsink) from=$&tshs0 to=$&tshs
  meas tran sunk_shr avg i(vsink) from=$&tshr0 to=$&tshr
  meas tran read_avg avg read from=$&trd0 to=$&trd1

  let const.output[point] = read_avg
  let const.sunk_step[point] = sunk_shs - sunk_shr
  destroy all
  let point = point + 1
end

* FIGURES
* Each bright point's change from its dark point at iout, against its change in the sunk
* current between shs and shr, in % of that setting's full-scale step.
setplot const
if vecmin(output) < 0
  echo "error: a point has no read current"
  quit 1
end
let full_x1 = sunk_step[2]
let full_x2 = sunk_step[5]
* a failed measure of the sunk current leaves its step at zero
if full_x1 < 1e-6 or full_x2 < 1e-6
  echo "error: a full-scale point has no sunk step"
  quit 1
end
let err_x1_mid_pct = 100 * ((output[1] - output[0]) - (sunk_step[1] - sunk_step[0])) / full_x1
let err_x1_full_pct = 100 * ((output[2] - output[0]) - (sunk_step[2] - sunk_step[0])) / full_x1
let err_x2_mid_pct = 100 * ((output[4] - output[3]) - (sunk_step[4] - sunk_step[3])) / full_x2
let err_x2_full_pct = 100 * ((output[5] - output[3]) - (sunk_step[5] - sunk_step[3])) / full_x2
let errors = vector(4)
let errors[0] = abs(err_x1_mid_pct)
let errors[1] = abs(err_x1_full_pct)
let errors[2] = abs(err_x2_mid_pct)
let errors[3] = abs(err_x2_full_pct)
let error_pct = vecmax(errors)

let full_step_x1_ua = 1e6 * full_x1
let full_step_x2_ua = 1e6 * full_x2

print error_pct err_x1_mid_pct err_x1_full_pct err_x2_mid_pct err_x2_full_pct
print full_step_x1_ua full_step_x2_ua
.endc

.end
