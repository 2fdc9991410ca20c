* LINE CLOCKS
* One 125 us line a period, the first starting at tstart. Each clock enters through 1 kohm with
* 1 ns edges, the way the sensor's timing generator drives the column.
* The line benches give their transients a maximum step of 100 ns: with none, ngspice steps at
* the print step of 10 ns, and nine tenths of a run went into the 117 us of power-down.

.param tline = 125u
.param tedge = 1n
.param tstart = 0
.param tshs = 1.6u

ven en_s 0 pwl(0 0 {tedge} {vdd} 8u {vdd} {8u + tedge} 0 {tline} 0) r=0 td={tstart}
rens en_s en 1k

vshs shs_s 0 pwl(0 0 {tshs} 0 {tshs + tedge} {vdd} 3.5u {vdd} {3.5u + tedge} 0 {tline} 0) r=0 td={tstart}
rshs shs_s shs 1k

* rst swings from the anti-blooming level to vdd
* A polynomial source, because the same sum as a B source stopped a mismatch sample's transient at
* en's rising edge ("timestep too small").
vrstc rst_l 0 pwl(0 0 3.6u 0 {3.6u + tedge} {vdd} 6u {vdd} {6u + tedge} 0 7.6u 0 {7.6u + tedge} {vdd} 7.95u {vdd} {7.95u + tedge} 0 {tline} 0) r=0 td={tstart}
erst rst_s 0 poly(2) antibloom 0 rst_l 0 0 1 1 0 {-1 / vdd}
rrst rst_s rst 1k

vshr shr_s 0 pwl(0 0 3.8u 0 {3.8u + tedge} {vdd} 5.9u {vdd} {5.9u + tedge} 0 {tline} 0) r=0 td={tstart}
rshr shr_s shr 1k

vrd rd_s 0 pwl(0 0 6u 0 {6u + tedge} {vdd} 7.5u {vdd} {7.5u + tedge} 0 {tline} 0) r=0 td={tstart}
rrd rd_s rd 1k

* ANTI-BLOOMING LEVEL
* rst's low level is the gate voltage of a replica of Mrst at 0.3 nA, so that under light far past
* full scale Mrst spills the excess to vrst and holds pd above -0.07 V. A fixed level cannot do
* it, because Mrst's threshold moves by about 0.2 V over the corners. At 0.1 V of forward bias the
* kit's photodiode model changes the form of its sidewall charge, and the transient stops there.
iantibloom 0 antibloom 0.3n
xmantibloom antibloom antibloom 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
