* pixel: Mtr current and DC nonlinearity over the photodiode swing

xpix pd rst vrst vref2 sense gate col 0 pixel

* forced terminals
* Vsd is forced at sense, and Msel's gate is 0.3 V above its source, so it is off and vref2
* carries Mtr's current alone.
vpd pd 0 {vrst}
vrsts vrst 0 {vrst}
vrstg rst 0 0
vref2 vref2 0 {vref2}
esense ref2copy 0 vref2 0 1
vsense ref2copy sense 0.025
vgate gate 0 {vref2 + 0.3}
vcol col 0 0.9

.control
save v(pd) i(vref2)
foreach vsd 25 72 136
  alter vsense dc = $vsd / 1000
  dc vpd 0.15 0.65 0.05
  let ipix = -i(vref2)
  meas dc ipix_dark_$vsd find ipix at=0.65
  meas dc ipix_full_$vsd find ipix at=0.15

  * nonlinearity at mid gain: largest deviation from the least-squares line, in % of its span
  if $vsd = 72
    let level = v(pd)
    let level_mean = mean(level)
    let ipix_mean = mean(ipix)
    let slope = mean((level - level_mean) * (ipix - ipix_mean)) / mean((level - level_mean) * (level - level_mean))
    let deviation = ipix - ipix_mean - slope * (level - level_mean)
    let inl = 100 * vecmax(abs(deviation)) / abs(slope * 0.5)
    echo "inl_pct_72 = $&inl"
  end
end
.endc
.end
