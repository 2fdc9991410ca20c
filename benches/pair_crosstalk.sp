* pair_crosstalk: one column of a pair held at mid gain and mid-scale light while the other one changes its code, gain and light

.include ../cells/column_pair.spice
.include common/line.inc
.include common/supplies.inc
.include common/sources.inc

* LINES
* Column a (the victim) stays at mid gain (vref1 1.478 V, code 16, x1) with mid-scale light. Column
* b (the aggressor) changes from line to line.
*   line 1  b code 16, x1, dark (unmeasured)
*   line 2  b code 16, x1, dark, the reference line
*   line 3  b code 0,  x1, dark
*   line 4  b code 31, x1, dark
*   line 5  b code 0,  x1, dark
*   line 6  b code 0,  x2, dark
*   line 7  b code 0,  x1, ten times full-scale light
*   line 8  b code 16, x1, dark, and a at full scale
* Line 8 gives column a's full-scale CDS output in this run, twice its change from the mid-scale
* reference line. b's pins change in the power-down gap, 60 us into the line before, and its light
* inside the shutter reset of the line before, as in the glint bench.
.param tstart = 0.5u
.param vref1 = 1.478
.param tgap = 60u
.param c3 = {tstart + tline + tgap}
.param c4 = {tstart + 2 * tline + tgap}
.param c5 = {tstart + 3 * tline + tgap}
.param c6 = {tstart + 4 * tline + tgap}
.param c7 = {tstart + 5 * tline + tgap}
.param c8 = {tstart + 6 * tline + tgap}
.param l7 = {tstart + 5 * tline + 7.8u}
.param l8 = {tstart + 6 * tline + 7.8u}

* LOGIC PINS
vrstn rst_n_s 0 pwl(0 0 0.2u 0 {0.2u + 1n} {vdd})
rrstn rst_n_s rst_n 1k

* column a at code 16, x1
vgsela gsel_a_s 0 0
rgsela gsel_a_s gsel_a 1k
vtrima4 trim_a4_s 0 {vdd}
vtrima3 trim_a3_s 0 0
vtrima2 trim_a2_s 0 0
vtrima1 trim_a1_s 0 0
vtrima0 trim_a0_s 0 0
rtrima4 trim_a4_s trim_a4 1k
rtrima3 trim_a3_s trim_a3 1k
rtrima2 trim_a2_s trim_a2 1k
rtrima1 trim_a1_s trim_a1 1k
rtrima0 trim_a0_s trim_a0 1k

* column b: code 16 (10000), 16, 0, 31 (11111), 0, 0, 0, 16
vtrimb4 trim_b4_s 0 pwl(0 {vdd} {c3} {vdd} {c3 + 1n} 0 {c4} 0 {c4 + 1n} {vdd} {c5} {vdd} {c5 + 1n} 0
+ {c8} 0 {c8 + 1n} {vdd})
vtrimb3 trim_b3_s 0 pwl(0 0 {c4} 0 {c4 + 1n} {vdd} {c5} {vdd} {c5 + 1n} 0)
vtrimb2 trim_b2_s 0 pwl(0 0 {c4} 0 {c4 + 1n} {vdd} {c5} {vdd} {c5 + 1n} 0)
vtrimb1 trim_b1_s 0 pwl(0 0 {c4} 0 {c4 + 1n} {vdd} {c5} {vdd} {c5 + 1n} 0)
vtrimb0 trim_b0_s 0 pwl(0 0 {c4} 0 {c4 + 1n} {vdd} {c5} {vdd} {c5 + 1n} 0)
rtrimb4 trim_b4_s trim_b4 1k
rtrimb3 trim_b3_s trim_b3 1k
rtrimb2 trim_b2_s trim_b2 1k
rtrimb1 trim_b1_s trim_b1 1k
rtrimb0 trim_b0_s trim_b0 1k

* x2 for line 6 only
vgselb gsel_b_s 0 pwl(0 0 {c6} 0 {c6 + 1n} {vdd} {c7} {vdd} {c7 + 1n} 0)
rgselb gsel_b_s gsel_b 1k

* PAIR
xpair vdd 0 vref2 vref1 vrst ib_dac en rst_n rst shs shr rd
+ pd_a ib_amp_a ib_ped_a gsel_a trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 iout_a
+ pd_b ib_amp_b ib_ped_b gsel_b trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 iout_b column_pair

* LIGHT
vlevela levela 0 pwl(0 0.5 {l8} 0.5 {l8 + 1n} 1)
vlevelb levelb 0 pwl(0 0 {l7} 0 {l7 + 1n} 10 {l8} 10 {l8 + 1n} 0)
xpda pd_a 0 bench_photodiode
xlighta pd_a levela 0 bench_light
xpdb pd_b 0 bench_photodiode
xlightb pd_b levelb 0 bench_light

* BIAS AND LOAD
xbampa ib_amp_a vdd 0 bench_bias
xbpeda ib_ped_a vdd 0 bench_bias
xbampb ib_amp_b vdd 0 bench_bias
xbpedb ib_ped_b vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xadca iout_a 0 bench_adc
xadcb iout_b 0 bench_adc

.ic v(pd_a)={vrst - 0.25} v(pd_b)={vrst}

.csparam tfirst = {tstart}
.csparam tstep = {tline}
.csparam tstop = {tstart + 7 * tline + 8u}

.control
save v(vref2) v(xpair.xcore.xcola.sense) v(xpair.xcore.xcolb.sense) v(xpair.gsel_q_b)
+ i(v.xadca.viadc) i(v.xadcb.viadc)
tran 10n $&tstop 0 100n
let iout_a = -i(v.xadca.viadc)
let iout_b = -i(v.xadcb.viadc)
let vsd_a = v(vref2) - v(xpair.xcore.xcola.sense)
let vsd_b = v(vref2) - v(xpair.xcore.xcolb.sense)

* PER LINE
* A measure that fails leaves its 1e30, which stops the run.
let missing = 0
foreach line 2 3 4 5 6 7 8
  let start = tfirst + ($line - 1) * tstep
  let tshs = start + 3.49e-6
  let tshr = start + 5.89e-6
  let trd0 = start + 6.3e-6
  let trd1 = start + 7.4e-6
  let iout_a_$line = 1e30
  let iout_b_$line = 1e30
  let vsd_shs_a_$line = 1e30
  let vsd_shr_a_$line = 1e30
  let vsd_shs_b_$line = 1e30
  let gsel_q_b_$line = 1e30
  meas tran iout_a_$line avg iout_a from=$&trd0 to=$&trd1
  meas tran iout_b_$line avg iout_b from=$&trd0 to=$&trd1
  meas tran vsd_shs_a_$line find vsd_a at=$&tshs
  meas tran vsd_shr_a_$line find vsd_a at=$&tshr
  meas tran vsd_shs_b_$line find vsd_b at=$&tshs
  meas tran gsel_q_b_$line find v(xpair.gsel_q_b) at=$&tshr
  let missing = missing + (iout_a_$line gt 1e29) + (iout_b_$line gt 1e29)
  let missing = missing + (vsd_shs_a_$line gt 1e29) + (vsd_shr_a_$line gt 1e29)
  let missing = missing + (vsd_shs_b_$line gt 1e29) + (gsel_q_b_$line gt 1e29)
end
if missing > 0
  echo "error: $&missing measures failed"
  quit 1
end

* FIGURES
let full = 2 * (iout_a_8 - iout_a_2)
if full < 1e-6
  echo "error: column a has no full-scale output"
  quit 1
end
let crosstalk = 0
foreach line 3 4 5 6 7
  let change = 100 * (iout_a_$line - iout_a_2) / full
  echo "crosstalk_pct_$line = $&change"
  if abs(change) > crosstalk
    let crosstalk = abs(change)
  end
end
let full_ua = 1e6 * full
echo "full_scale_output_ua_a = $&full_ua"
echo "crosstalk_pct = $&crosstalk"
.endc
.end
