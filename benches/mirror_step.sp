* mirror_step: the x2 gate line against col, and the output, through a step from signal to reset current

xmir col out gsel vdd 0 mirror

vsup vdd 0 {vdd}

* input source
* A kit pfet mirror on vdd steps from 9 uA (full-scale signal at the largest setting, with the
* keep-alive current) to 3 uA (the reset current there at ss_cold) with a 1 ns edge, as when rst rises.
.param tstep = 1u
iref ref 0 pwl(0 9u {tstep} 9u {tstep + 1n} 3u)
xmref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsrc src ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vin src col 0
* wire load of col in the column
cwire col 0 20f

* output held at 0.9 V, near the CDS node in shr
vhold hold 0 0.9
vprobe hold out 0

* x2
vgsel gsel_s 0 {vdd}
rgsel gsel_s gsel 1k

.csparam tstep = {tstep}

.control
save v(col) v(xmir.g2) i(vprobe) i(vin)
tran 1n 4u 0 10n
let iout = i(vprobe)
let lag = v(col) - v(xmir.g2)

* levels before the step and at the end
let tbefore0 = tstep - 0.2u
let tend0 = 3.8u
meas tran iout_before avg iout from=$&tbefore0 to=$&tstep
meas tran iout_final avg iout from=$&tend0 to=4u
meas tran iin_before avg i(vin) from=$&tbefore0 to=$&tstep
meas tran iin_final avg i(vin) from=$&tend0 to=4u
meas tran col_before avg v(col) from=$&tbefore0 to=$&tstep
meas tran col_final avg v(col) from=$&tend0 to=4u

* settling of the output to 0.1% of its step, and of g2 to 0.1% of col's step
let tolerance = 1e-3 * abs(iout_before - iout_final)
let error = abs(iout - iout_final)
meas tran tout when error=$&tolerance cross=last
let gate_tolerance = 1e-3 * abs(col_before - col_final)
let gate_error = abs(lag)
meas tran tgate when gate_error=$&gate_tolerance cross=last
let tlag = tstep + 0.2u
meas tran lag_200ns find lag at=$&tlag

let ratio = (iout_before - iout_final) / (2 * (iin_before - iin_final))
let settle_us = 1e6 * (tout - tstep)
let gate_settle_us = 1e6 * (tgate - tstep)
let lag_mv = 1e3 * lag_200ns
let col_step_mv = 1e3 * (col_before - col_final)
echo "step_ratio = $&ratio"
echo "col_step_mv = $&col_step_mv"
echo "gate_lag_mv_200ns = $&lag_mv"
echo "gate_settle_us = $&gate_settle_us"
echo "settle_us = $&settle_us"
.endc
.end
