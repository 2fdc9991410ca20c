* pair_function: dark, mid-scale and full-scale lines of two columns on one DAC string, each with its logic

.include ../cells/column_pair.spice
.include common/line.inc
.include common/supplies.inc
.include common/sources.inc

* SETTINGS
* Column a at mid gain (vref1 1.478 V, code 16, x1), column b at code 31 and x2, so that a tap or
* gsel crossed between the columns changes both columns' figures.
.param tstart = 0.5u
.param vref1 = 1.478
.param code_a = 16
.param gain2_a = 0
.param code_b = 31
.param gain2_b = 1
.param trel = {tstart + 7.955u}

* LIGHT
* The two pixels share vref2, so the bench reads only their sum there. The columns therefore take
* their light in turn, and each column's change in (isig - irst) is read while the other one holds
* its light.
*   line 1  a dark, b dark (unmeasured)
*   line 2  a dark, b dark
*   line 3  a mid,  b dark
*   line 4  a full, b dark
*   line 5  a full, b mid
*   line 6  a full, b full
* Column a's dark line is line 2 and column b's is line 4. Light starts at the release of the
* shutter reset of the line before.
vlevela levela 0 pwl(0 0 {trel + tline} 0 {trel + tline + 1n} 0.5 {trel + 2 * tline} 0.5
+ {trel + 2 * tline + 1n} 1)
vlevelb levelb 0 pwl(0 0 {trel + 3 * tline} 0 {trel + 3 * tline + 1n} 0.5 {trel + 4 * tline} 0.5
+ {trel + 4 * tline + 1n} 1)

* LOGIC PINS
vrstn rst_n_s 0 pwl(0 0 0.2u 0 {0.2u + 1n} {vdd})
rrstn rst_n_s rst_n 1k

vgsela gsel_a_s 0 {vdd * gain2_a}
rgsela gsel_a_s gsel_a 1k
vtrima0 trim_a0_s 0 {vdd * (code_a - 2 * floor(code_a / 2))}
vtrima1 trim_a1_s 0 {vdd * (floor(code_a / 2) - 2 * floor(code_a / 4))}
vtrima2 trim_a2_s 0 {vdd * (floor(code_a / 4) - 2 * floor(code_a / 8))}
vtrima3 trim_a3_s 0 {vdd * (floor(code_a / 8) - 2 * floor(code_a / 16))}
vtrima4 trim_a4_s 0 {vdd * (floor(code_a / 16) - 2 * floor(code_a / 32))}
rtrima0 trim_a0_s trim_a0 1k
rtrima1 trim_a1_s trim_a1 1k
rtrima2 trim_a2_s trim_a2 1k
rtrima3 trim_a3_s trim_a3 1k
rtrima4 trim_a4_s trim_a4 1k

vgselb gsel_b_s 0 {vdd * gain2_b}
rgselb gsel_b_s gsel_b 1k
vtrimb0 trim_b0_s 0 {vdd * (code_b - 2 * floor(code_b / 2))}
vtrimb1 trim_b1_s 0 {vdd * (floor(code_b / 2) - 2 * floor(code_b / 4))}
vtrimb2 trim_b2_s 0 {vdd * (floor(code_b / 4) - 2 * floor(code_b / 8))}
vtrimb3 trim_b3_s 0 {vdd * (floor(code_b / 8) - 2 * floor(code_b / 16))}
vtrimb4 trim_b4_s 0 {vdd * (floor(code_b / 16) - 2 * floor(code_b / 32))}
rtrimb0 trim_b0_s trim_b0 1k
rtrimb1 trim_b1_s trim_b1 1k
rtrimb2 trim_b2_s trim_b2 1k
rtrimb3 trim_b3_s trim_b3 1k
rtrimb4 trim_b4_s trim_b4 1k

* PAIR
xpair vdd 0 vref2 vref1 vrst ib_dac en rst_n rst shs shr rd
+ pd_a ib_amp_a ib_ped_a gsel_a trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 iout_a
+ pd_b ib_amp_b ib_ped_b gsel_b trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 iout_b column_pair

xpda pd_a 0 bench_photodiode
xlighta pd_a levela 0 bench_light
xpdb pd_b 0 bench_photodiode
xlightb pd_b levelb 0 bench_light
xbampa ib_amp_a vdd 0 bench_bias
xbpeda ib_ped_a vdd 0 bench_bias
xbampb ib_amp_b vdd 0 bench_bias
xbpedb ib_ped_b vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xadca iout_a 0 bench_adc
xadcb iout_b 0 bench_adc

.ic v(pd_a)={vrst} v(pd_b)={vrst}

* A looser reltol than the project's 1e-4 takes about 40% off the run. At tt each transfer error
* moved by at most 0.12% of full scale against the 1e-4 run.
.option reltol=1e-3

.csparam tfirst = {tstart}
.csparam tstep = {tline}
.csparam tstop = {tstart + 5 * tline + 8u}

.control
save v(pd_a) v(pd_b) v(vref2) v(xpair.xcore.xcola.sense) v(xpair.xcore.xcolb.sense)
+ v(xpair.gsel_q_a) v(xpair.gsel_q_b) i(vref2s) i(v.xadca.viadc) i(v.xadcb.viadc)
tran 10n $&tstop 0 100n
let ipix = -i(vref2s)
let iout_a = -i(v.xadca.viadc)
let iout_b = -i(v.xadcb.viadc)
let vsd_a = v(vref2) - v(xpair.xcore.xcola.sense)
let vsd_b = v(vref2) - v(xpair.xcore.xcolb.sense)

* Currents are averaged over the last 0.2 us of each sampling phase and over rd. isig and irst
* are the pair's sum at vref2. A measure that fails leaves its 1e30, which stops the run.
let missing = 0
foreach line 2 3 4 5 6
  let start = tfirst + ($line - 1) * tstep
  let tshs0 = start + 3.29e-6
  let tshs = start + 3.49e-6
  let tshr0 = start + 5.69e-6
  let tshr = start + 5.89e-6
  let trd0 = start + 6.3e-6
  let trd1 = start + 7.4e-6
  let isig_$line = 1e30
  let irst_$line = 1e30
  meas tran isig_$line avg ipix from=$&tshs0 to=$&tshs
  meas tran irst_$line avg ipix from=$&tshr0 to=$&tshr
  let missing = missing + (isig_$line gt 1e29) + (irst_$line gt 1e29)
  foreach column a b
    let iout_{$column}_$line = 1e30
    let pd_shs_{$column}_$line = 1e30
    let pd_shr_{$column}_$line = 1e30
    let vsd_shs_{$column}_$line = 1e30
    let gsel_q_{$column}_$line = 1e30
    meas tran iout_{$column}_$line avg iout_{$column} from=$&trd0 to=$&trd1
    meas tran pd_shs_{$column}_$line find v(pd_{$column}) at=$&tshs
    meas tran pd_shr_{$column}_$line find v(pd_{$column}) at=$&tshr
    meas tran vsd_shs_{$column}_$line find vsd_{$column} at=$&tshs
    meas tran gsel_q_{$column}_$line find v(xpair.gsel_q_{$column}) at=$&tshr
    let missing = missing + (iout_{$column}_$line gt 1e29) + (pd_shs_{$column}_$line gt 1e29)
    let missing = missing + (pd_shr_{$column}_$line gt 1e29) + (vsd_shs_{$column}_$line gt 1e29)
    let missing = missing + (gsel_q_{$column}_$line gt 1e29)
  end
end
if missing > 0
  echo "error: $&missing measures failed"
  quit 1
end
.endc
.end
