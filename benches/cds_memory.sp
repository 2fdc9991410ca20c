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

* EARLY READ WINDOWS
* The transient's 100 ns step limit leaves the 20 ns windows 50 ns and 0.2 us into the measured
* rd without a point, so this source's corners put one every 5 ns in each.
vmark mark 0 pwl(0 0 {tline + 6.040u} 0 {tline + 6.045u} 1 {tline + 6.050u} 0 {tline + 6.055u} 1 {tline + 6.060u} 0
+ {tline + 6.190u} 0 {tline + 6.195u} 1 {tline + 6.200u} 0 {tline + 6.205u} 1 {tline + 6.210u} 0)

* CASCODE PROBES
* Copies of xsigcasc and xoutcasc whose terminals follow the memory's own through ideal sources,
* so their vdsat is that of the memory's cascodes at every instant. Extraction renames the
* memory's devices, so their own operating points cannot be read.
epsigd psigd 0 cds 0 1
epsigg psigg 0 xmem.sigcasgate 0 1
epsigs psigs 0 xmem.sigdrain 0 1
xpsig psigd psigg psigs vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
epoutd poutd 0 xmem.outcd 0 1
epoutg poutg 0 xmem.outcasgate 0 1
epouts pouts 0 xmem.outdrain 0 1
xpout poutd poutg pouts 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.csparam tfirst = {tline}

.control
* POINTS
* dark, mid and full at x1, then x2, then the lowest gain at dark and at full scale
* The lowest gain's full-scale current keeps the mid points' full-to-dark ratio, because at
* Vsd 25 mV Mtr is as deep in triode as at 120 mV.
setplot const
let gain = vector(8)
let signal = vector(8)
let reset = vector(8)
let gain[0] = 1
let gain[1] = 1
let gain[2] = 1
let gain[3] = 2
let gain[4] = 2
let gain[5] = 2
let gain[6] = 1
let gain[7] = 1
let signal[0] = 2.3e-6
let signal[1] = 4.6e-6
let signal[2] = 7.1e-6
let signal[3] = 2.3e-6
let signal[4] = 4.6e-6
let signal[5] = 7.1e-6
let signal[6] = 0.57e-6
let signal[7] = 1.76e-6
let reset[0] = 2.3e-6
let reset[1] = 2.3e-6
let reset[2] = 2.3e-6
let reset[3] = 2.3e-6
let reset[4] = 2.3e-6
let reset[5] = 2.3e-6
let reset[6] = 0.57e-6
let reset[7] = 0.57e-6
let output = vector(8) * 0 - 1
let input_step = vector(8) * 0
let pedestal = vector(8) * 0
let cds_shs = vector(8) * 0
let cds_shr = vector(8) * 0
let memory_shs = vector(8) * 0
let sig_margin = vector(8) * 0
let out_margin = vector(8) * 0
let read_50ns = vector(8) * 0
let read_200ns = vector(8) * 0
let point = 0

* RUNS
while point < 8
  let ksel_value = const.gain[point] - 1
  let isig_value = const.signal[point]
  let irst_value = const.reset[point]
  alterparam ksel = $&ksel_value
  alterparam isig = $&isig_value
  alterparam irst = $&irst_value
  reset
  save v(cds) i(vpix) i(vkeep) i(vmirvss) i(vped) i(v.xadc.viadc) v(xmem.sigdrain) v(xmem.outcd)
  save v(xmem.outdrain) @m.xpsig.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xpout.msky130_fd_pr__nfet_01v8[vdsat]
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
  let trd_end = tfirst + 7.49u
  let t50a = tfirst + 6.04u
  let t50b = tfirst + 6.06u
  let t200a = tfirst + 6.19u
  let t200b = tfirst + 6.21u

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
  meas tran read_50 avg read from=$&t50a to=$&t50b
  meas tran read_200 avg read from=$&t200a to=$&t200b

  * cascode margins, Vds - Vdsat: the signal cascode's at the ends of shs and shr, the output
  * cascode's at the ends of shr and rd. The held signal is spent after shr and runs into the park
  * in rd, which leaves the signal cascode in triode, and the output cascode's drain is open in shs.
  let sig_vds = v(xmem.sigdrain) - v(cds)
  let sig_vdsat = abs(@m.xpsig.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let out_vds = v(xmem.outcd) - v(xmem.outdrain)
  let out_vdsat = @m.xpout.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran sig_vds_shs find sig_vds at=$&tshs
  meas tran sig_vdsat_shs find sig_vdsat at=$&tshs
  meas tran sig_vds_shr find sig_vds at=$&tshr
  meas tran sig_vdsat_shr find sig_vdsat at=$&tshr
  meas tran out_vds_shr find out_vds at=$&tshr
  meas tran out_vdsat_shr find out_vdsat at=$&tshr
  meas tran out_vds_rd find out_vds at=$&trd_end
  meas tran out_vdsat_rd find out_vdsat at=$&trd_end

  let const.output[point] = read_avg
  let const.input_step[point] = input_shs - input_shr
  let const.pedestal[point] = pin_avg
  let const.cds_shs[point] = cds_end_shs
  let const.cds_shr[point] = cds_end_shr
  let const.memory_shs[point] = mirror_shs
  let sig_margins = vector(2)
  let sig_margins[0] = sig_vds_shs - sig_vdsat_shs
  let sig_margins[1] = sig_vds_shr - sig_vdsat_shr
  let const.sig_margin[point] = vecmin(sig_margins)
  let out_margins = vector(2)
  let out_margins[0] = out_vds_shr - out_vdsat_shr
  let out_margins[1] = out_vds_rd - out_vdsat_rd
  let const.out_margin[point] = vecmin(out_margins)
  let const.read_50ns[point] = read_50 - read_avg
  let const.read_200ns[point] = read_200 - read_avg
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
let full_low = input_step[7]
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

* worst cascode margins over the points
let sig_cascode_margin_v = vecmin(sig_margin)
let out_cascode_margin_v = vecmin(out_margin)
let cascode_margins = vector(2)
let cascode_margins[0] = sig_cascode_margin_v
let cascode_margins[1] = out_cascode_margin_v
let cascode_margin_v = vecmin(cascode_margins)

* iout 50 ns and 0.2 us into rd against its average from 0.3 us, in % of that gain's full scale
let scale = vector(8)
let scale[0] = full_x1
let scale[1] = full_x1
let scale[2] = full_x1
let scale[3] = full_x2
let scale[4] = full_x2
let scale[5] = full_x2
let scale[6] = full_low
let scale[7] = full_low
let read_50ns_pct = vecmax(abs(100 * read_50ns / scale))
let read_200ns_pct = vecmax(abs(100 * read_200ns / scale))

* signal memory current in shs, the mirror output by KCL at cds (pedestal off)
let signal_memory_low_dark_ua = 1e6 * memory_shs[6]

print error_pct err_x1_mid_pct err_x1_full_pct err_x2_mid_pct err_x2_full_pct
print dark_offset_x1_na dark_offset_x2_na dark_offset_low_na
print cds_shs_x1_dark cds_shs_x1_full cds_shs_x2_dark cds_shs_x2_full cds_shs_low_dark
print cds_shr_x1_dark cds_shr_x1_full cds_shr_x2_dark cds_shr_x2_full cds_shr_low_dark
print signal_memory_low_dark_ua
print cascode_margin_v sig_cascode_margin_v out_cascode_margin_v
let full_low_ua = 1e6 * full_low
print read_50ns_pct read_200ns_pct full_low_ua
.endc

.end
