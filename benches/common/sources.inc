* BENCH SOURCES

* bias current into an ib_* pin
* A kit pfet mirror fed by the bench's 1 uA reference, so the pin sees a real output resistance and
* compliance. The output device draws from vdd, so the power bench counts the pin current at vdd;
* the reference branch has a supply of its own, because it belongs to the system's bias generator.
.subckt bench_bias out vdd vss
vrefsup refsup vss {vdd}
iref ref vss 1u
xmref ref ref refsup refsup sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout out ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_bias

* photodiode
* Photocurrent beside the kit's n+/p-well diode of 40 um2; iph is the photocurrent in A.
.subckt bench_photodiode pd vss iph=0
iph pd vss {iph}
xd vss pd sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=26
.ends bench_photodiode

* ADC input
* 0.9 V through 100 ohm with 1 pF; the current into viadc is the column's output.
.subckt bench_adc iout vss
cadc iout vss 1p
radc iout adc 100
viadc adc vss 0.9
.ends bench_adc

* light
* Photocurrent into pd of level (a node in V, 1 V for full scale) times full-scale light. Full
* scale is the light that discharges this corner's photodiode by 0.5 V over the 120.55 us of
* integration. At 85 C the photodiode's dark current adds to this light, so pd falls below 0.15 V
* in a full-scale line at ff_hot. A replica of the photodiode, with 6 fF for Mtr's gate, Mrst's
* junction and the wire, is swept from 0.65 to 0.15 V in the first 0.25 us, and the charge it
* takes is integrated in that window only (the diode's leakage at 85 C would otherwise swamp it)
* and held on an ideal 1 pF. Its DC path is 1e16 ohm: 1 Tohm let the light fall by 0.0125% a
* line, which benches comparing lines several lines apart read as an error.
.subckt bench_light pd level vss
vsweep sweep vss pwl(0 0.65 50n 0.65 250n 0.15)
vprobe sweep replica 0
xreplica replica vss bench_photodiode
creplica replica vss 6f
vwindow window vss pwl(0 0 40n 0 41n 1 280n 1 281n 0)
bcharge charge vss i = i(vprobe) * v(window)
ccharge charge vss 1p
rcharge charge vss 1e16
bphoto pd vss i = v(level) * v(charge) * 1p / 120.55u
.ends bench_light
