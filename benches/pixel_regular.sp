* pixel_regular: the pixel with a regular-Vt pfet_01v8 as Mtr, kept as a recorded design failure

.subckt pixel_regular pd rst vrst vref2 sense gate col vss
xmrst vrst rst pd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtr sense pd vref2 vref2 sky130_fd_pr__pfet_01v8 w=2.8 l=2.8 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsel col gate sense vref2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends pixel_regular

xpix pd rst vrst vref2 sense gate col 0 pixel_regular

* forced terminals
* Vsd is forced at sense and Msel is off, so vref2 carries Mtr's current alone.
vpd pd 0 {vrst}
vrsts vrst 0 {vrst}
vrstg rst 0 0
vref2 vref2 0 {vref2}
esense ref2copy 0 vref2 0 1
vsense ref2copy sense 0.025
vgate gate 0 {vref2}
vcol col 0 0.9

.control
save v(sense) v(vref2) i(vref2) @m.xpix.xmtr.msky130_fd_pr__pfet_01v8[vdsat]
let margins = vector(3)
let index = 0
foreach vsd 25 72 136
  alter vsense dc = $vsd / 1000
  dc vpd 0.15 0.65 0.05
  let vdsat = @m.xpix.xmtr.msky130_fd_pr__pfet_01v8[vdsat]
  let vsd_now = v(vref2) - v(sense)
  let margin = 1000 * (vdsat - vsd_now)
  let ipix = -i(vref2)
  meas dc margin_reset_$vsd find margin at=0.65
  meas dc margin_full_$vsd find margin at=0.15
  meas dc ipix_dark_$vsd find ipix at=0.65
  meas dc ipix_full_$vsd find ipix at=0.15
  let margins[index] = margin_reset_$vsd
  let index = index + 1
end
let triode_margin_mv = vecmin(margins)
print triode_margin_mv
.endc
.end
