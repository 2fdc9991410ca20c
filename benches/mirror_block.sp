* mirror: output over input at x1 and x2, input from a kit pfet source

xmir col out gsel vdd 0 mirror

vsup vdd 0 {vdd}

* input source
* A kit pfet mirror on vdd carries the bench current into col, so the input sees a real source.
iref ref 0 2u
xmref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsrc src ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vin src col 0

* output held at 0.9 V
vhold hold 0 0.9
vprobe hold out 0

* gain select
vgsel gsel_s 0 0
rgsel gsel_s gsel 1k

.control
save i(vin) i(vprobe) v(vdd)

* x1
dc iref 2u 8u 6u
let ratio = i(vprobe) / i(vin)
let x1_2 = ratio[0]
let x1_8 = ratio[1]
echo "ratio_x1_2ua = $&x1_2"
echo "ratio_x1_8ua = $&x1_8"
set x1_2 = "$&x1_2"
set x1_8 = "$&x1_8"
let supply = v(vdd)[0]
set supply = "$&supply"

* x2
alter vgsel dc = $supply
dc iref 2u 8u 6u
let ratio = i(vprobe) / (2 * i(vin))
let x2_2 = ratio[0]
let x2_8 = ratio[1]
echo "ratio_x2_2ua = $&x2_2"
echo "ratio_x2_8ua = $&x2_8"

* worst error
let errors = vector(4)
let errors[0] = 100 * abs($x1_2 - 1)
let errors[1] = 100 * abs($x1_8 - 1)
let errors[2] = 100 * abs(x2_2 - 1)
let errors[3] = 100 * abs(x2_8 - 1)
let worst = vecmax(errors)
echo "ratio_error_pct = $&worst"
.endc
.end
