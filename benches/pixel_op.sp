* pixel_op: Mtr triode margin at reset and full scale, from the device's operating point

xpix pd rst vrst vref2 sense gate col 0 pixel

* forced terminals
* Vsd is forced at sense, and Msel's gate is 0.3 V above its source, so it is off.
vpd pd 0 {vrst}
vrsts vrst 0 {vrst}
vrstg rst 0 0
vref2 vref2 0 {vref2}
esense ref2copy 0 vref2 0 1
vsense ref2copy sense 0.025
vgate gate 0 {vref2 + 0.3}
vcol col 0 0.9

.control
save v(sense) v(vref2) @m.xpix.xmtr.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margins = vector(3)
let index = 0
foreach vsd 25 72 136
  alter vsense dc = $vsd / 1000
  dc vpd 0.15 0.65 0.05
  let vdsat = @m.xpix.xmtr.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let vsd_now = v(vref2) - v(sense)
  let margin = 1000 * (vdsat - vsd_now)
  meas dc margin_reset_$vsd find margin at=0.65
  meas dc margin_full_$vsd find margin at=0.15
  let margins[index] = margin_reset_$vsd
  let index = index + 1
end
let triode_margin_mv = vecmin(margins)
print triode_margin_mv
.endc
.end
