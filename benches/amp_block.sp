* amp_block: Vsd loop gain of vsd_amp alone, kit devices standing in for the pixel

.include common/sources.inc

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vref2s vref2_s 0 {vref2}
rref2 vref2_s vref2 10
vref1ts vref1t_s 0 1.478
rref1t vref1t_s vref1t 1k
vcol col 0 0.9

* AMPLIFIER UNDER TEST
xamp vdd 0 en shs ib_amp vref1t sense amp_out vsd_amp
xbamp ib_amp vdd 0 bench_bias

* PIXEL STAND-INS
* Mtr in triode at the dark level of pd, Msel as a cascode into a fixed column
vpd pd 0 {vrst}
xmtr sense pd vref2 vref2 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsel col gate sense vref2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads, the same as in column_analog
cw_sense sense 0 5f
cw_gate gate 0 10f
cw_vref1t vref1t 0 15f

* LOOP BREAK
* The 0 V source keeps the DC loop closed (Middlebrook double injection, as in the column's loop bench).
vbreak gate amp_out dc 0 ac 0
ibreak 0 gate dc 0 ac 0

* STATIC CONTROLS
* en and shs high: the hold latch is set and the bias lines are held
ven en_s 0 {vdd}
ren en_s en 1k
vshs shs_s 0 {vdd}
rshs shs_s shs 1k

* DC HOLDS OF THE SAMPLED BIAS LINES
* shs is a level here, so 1 Gohm from each diode holds the line at its sampled value.
rholdn xamp.nbias xamp.nbiash 1g
rholdp xamp.pbias xamp.pbiash 1g

.control
op
let vsd_mv = 1000 * (v(vref2) - v(sense))
let gate_v = v(gate)
echo "vsd_mv = $&vsd_mv"
echo "gate_v = $&gate_v"

* voltage injection
alter @vbreak[acmag] = 1
alter @ibreak[acmag] = 0
ac dec 40 10 1g
let tv = -v(amp_out) / v(gate)
set voltage_plot = $curplot

* current injection
alter @vbreak[acmag] = 0
alter @ibreak[acmag] = 1
ac dec 40 10 1g
let ti = i(vbreak) / (1 - i(vbreak))

* loop gain from the two ratios
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_db = real(loop_db[0])

* a failed measure leaves these presets, which fail the row
let ugf = -1
let phase_at_ugf = -1000
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=$&ugf
let margin = 180 + phase_at_ugf

* A phase that rose through the band, as when a held bias line picks up the amplifier's nodes
* and closes a second loop, unwraps to a margin above 180 degrees; it fails the row.
if margin > 180
  let margin = -1000
end
let ugf_mhz = ugf / 1e6

echo "loop_gain_db = $&dc_gain_db"
echo "unity_gain_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&margin"
.endc

.end
