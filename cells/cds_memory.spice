* switched-current CDS memory

.subckt cds_memory vdd vss en shs shr rd gsel ib_ped cds iout

* CLOCK INVERTERS
* minimum size, one pair per clock beside the switches it drives
xenbn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xentn en_t en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xentp en_t en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xshsbn shs_b shs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshsbp shs_b shs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshstn shs_t shs_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshstp shs_t shs_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xshrbn shr_b shr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshrbp shr_b shr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshrtn shr_t shr_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshrtp shr_t shr_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xrdbn rd_b rd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdbp rd_b rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdtn rd_t rd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdtp rd_t rd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* x2 clocks
* shs and shr gated by gsel drive the second half of each memory
xgselbn gsel_b gsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgselbp gsel_b gsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshs2p0 shs2_b shs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshs2p1 shs2_b gsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshs2n0 shs2_b shs shs2_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshs2n1 shs2_m gsel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshs2tn shs2_t shs2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshs2tp shs2_t shs2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xshr2p0 shr2_b shr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshr2p1 shr2_b gsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshr2n0 shr2_b shr shr2_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshr2n1 shr2_m gsel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshr2tn shr2_t shr2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshr2tp shr2_t shr2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* late copies of shs and shr
* The pedestal, the output cascode's drain switch and the park switch must let go only after the
* gate switches have opened. L 1 inverters put about 1 ns between them at every corner.
xshslbn shs_lb shs_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshslbp shs_lb shs_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshsln shs_l shs_lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshslp shs_l shs_lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xshrlbn shr_lb shr_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshrlbp shr_lb shr_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshrln shr_l shr_lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshrlp shr_l shr_lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* park clock, NOR of en_b, shs_l and shr_l
xparkp0 park_p0 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xparkp1 park_p1 shs_l park_p0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xparkp2 park_t shr_l park_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xparkn0 park_t en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkn1 park_t shs_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkn2 park_t shr_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkbn park_b park_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkbp park_b park_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIASES
* Every switch's pfet half is lvt, because cds and the bias lines sit near 0.8 to 1.2 V at
* ss_cold where a regular pfet is off. L 1 keeps its off-state leak near 0.2 nA at ff_hot
* (35 nA at L 0.35, which walked the held gates by several mV).

* pin switch, so the pin floats up to its source's rail when en is low
xpinn ib_ped en_t vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinp ib_ped en_b vcn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcnoff vcn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* current references
* The long nfets keep out of the kit's bin for W 0.42 to 0.55 and L 8 to 20, whose output
* conductance turns negative at ss. The W 0.42 L 20 sink that stood here had no operating point
* of its own at ss and stopped every transient at ss 85 C 1.71 V.
* diode for ib_ped's 1 uA
xbiasn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.6 uA into vcp
xbiassink vcp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xbiasp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcpoff vcp en_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 0.4 uA for the output amplifier, on a reference of its own because vcp takes a 60 mV kick
* when the pedestal switch opens and needs 0.5 us to recover.
* 0.4 uA, at L 12 for the ratio
xbiasqsink vcq vcn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
* diode of vcq, which xoutampsrc copies 1:1
xbiasq vcq vcq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcqoff vcq en_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SIGNAL MEMORY
* Two equal halves on one drain node and cascode. The first samples in every setting; the second
* samples with it only at x2, where the current doubles, so the held gates see the band of x1 at
* the same pixel current (1.8 MHz at x2, full scale, 85 C) and a dark line after a bright one
* keeps under 0.1% at every setting.
* gm/ID 5.4 at 9 uA (x2 full scale, a half); W 14 holds cds at 0.95 V or more at x1 full scale,
* 1.71 V, 85 C, where a narrower half costs the memory its accuracy
xsigstore sigdrain siggate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58

* cascode and its drain regulation
* xsigamp holds sigdrain one of its own Vsg under vdd and drives the cascode gate. It carries a
* fourteenth of the held current, copied by a replica of the storage device, so the storage drain
* follows the storage device's own Vsg with the current: the cascode stays 0.14 V or more inside
* saturation at the end of shs, where cds equals the held gate, and the storage device at most
* 0.12 V into triode at full scale (fs 85 C 1.71 V). The drain then stays where it was sampled
* through shr. A fixed cascode gate cannot do both at ff_hot: set to keep the cascode saturated at
* dark, it left the storage device 0.2 V into triode at full scale and the memory 5% of full scale
* out. A fixed amplifier current did the same at 85 C, where the storage device's drain noise
* took the read noise to 1.5 mV.
* W 40 L 0.5: Vdsat 0.04 to 0.11 V over 1.5 to 16 uA
xsigcasc cds sigcasgate sigdrain vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* lvt at L 1, so its Vsg tracks the storage device's threshold
xsigamp sigcasgate sigdrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* replica of one half at a fourteenth of its W/L, cut off with en so it draws nothing in
* power-down
xsigrepsw repsrc en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsigrep repd siggate repsrc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1 mirror into the amplifier, at W/L 0.05 to keep its noise, which the amplifier puts on the
* storage drain, out of the read noise (818 uV at fs 85 C 1.71 V with W 1 L 4, 754 uV with this).
* Its gate is a node of its own because the sink falls into triode in rd, and its gate charge on
* vcn moved the output amplifier by 7 mV.
xsigrepn repd repd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78
xsigampsink sigcasgate repd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=12 ad=0.174 as=0.174 pd=1.78 ps=1.78

* cascode park, while en is low
* At vss, so that the cascode is on when en rises and the amplifier, whose sink is a fourteenth of
* the held current, only pulls the gate up from below, where the storage drain gives it a full
* overdrive. Parked at vdd it had to slew down on that sink, and at ss_cold the mirror took
* 1.13 us to start into the tracking memory. In power-down the storage device charges cds towards
* vdd and then carries only the mirror's leak.
* The gate is not parked in rd, although the held signal is spent then and runs into the park:
* swinging it kicked vcn through their wiring and left iout 0.12% of full scale off 0.2 us into
* rd at ff_hot.
* W 0.6 beside the amplifier's sink, in its diffusion, so that sigcasgate stays off the logic row,
* where its swing in rd coupled 1.4 fF onto the output memory's gate
xsigoff sigcasgate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* gate switch
* cds sits near 0.93 V here, where the nfet half is nearly off at ss_cold, so the pfet half sets
* the gate's settling. W 1.26: a dark gate was 1.1 mV short at the end of shs after a full-scale
* line with W 0.42 (ss_cold, extracted), 0.02 mV with this, for three times the off-state leak.
xsigswn cds shs_t siggate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsigswp cds shs_b siggate vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* storage, 3.9 pF beside 0.35 pF of gate
xsigcap0 siggate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsigcap1 siggate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsigcap2 siggate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsigcap3 siggate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* second half
* At x1 its gate is parked at vdd; L 1 keeps the park's leak onto the held gate at x2 in the pA range.
xsigstoreb sigdrain siggateb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xsigswbn cds shs2_t siggateb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsigswbp cds shs2_b siggateb vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsigoffb siggateb gsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsigcapb0 siggateb vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsigcapb1 siggateb vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsigcapb2 siggateb vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsigcapb3 siggateb vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* PEDESTAL
* 1.1 to 1.25 uA from the vcp reference, switched onto cds in shr, and onto the output storage
* alone in shs (its precharge, below)
* L 16 halves its change with cds between dark and full scale (15 nA at ss_cold with L 8)
xped peddrain vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=16 ad=0.4872 as=0.4872 pd=4.42 ps=4.42
xpedswn peddrain shr_l cds vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpedswp peddrain shr_lb cds vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT MEMORY
* Two halves, as in the signal memory, each two fingers of W 0.9 as drawn (A B B A). lvt: the low
* threshold keeps the CDS node in shr, which equals the output gate, low enough that the signal
* memory above it keeps its headroom at 1.71 V and 85 C. gm/ID 15.1 at 0.6 uA (x2 dark, a half),
* against 13 for fingers of W 0.6, whose narrow channel left the memory 0.3% short of its final
* value at the end of shr after a full-scale line; W 1.2 (16.6) settles further but its noise
* takes the read noise past 720 uV at fs 85 C 1.71 V.
xoutstore1 outdrain outgate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xoutstore2 outdrain outgate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38

* cascode, its drain regulation and its drain switches
* One cascode serves shr and rd, so the storage drain sits at one voltage in sample and read, and
* its gate is never switched. xoutamp holds outdrain at its own Vgs, about 0.17 V under the
* storage gate at dark, which keeps the cascode 0.11 V or more inside saturation at the end of shr.
* The drain goes to cds in shr and to iout in rd, through switches. Between them it is open for
* 0.1 us and the storage device pulls outdrain under 0.1 V; the loop has it back within 0.1 us of
* rd, and iout is 0.04 nA off its window average 0.2 us into rd (tt, lowest gain, dark).
* W 20 L 1: Vdsat 0.04 to 0.09 V over 1.2 to 10.7 uA
xoutcasc outcd outcasgate outdrain vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* lvt at W/L 60 and 0.4 uA, in weak inversion
xoutamp outcasgate outdrain vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* vcq's 0.4 uA
xoutampsrc outcasgate vcq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutoff outcasgate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drain switches
* W 0.84 drops at most 0.2 V at 10.7 uA (ss_cold), which the cascode's margin absorbs at full
* scale
xcdsn outcd shr_l cds vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcdsp outcd shr_lb cds vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xioutn outcd rd_t iout vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xioutp outcd rd_b iout vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate switch
xoutswn cds shr_t outgate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutswp cds shr_b outgate vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* storage, 2.9 pF
xoutcap0 outgate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xoutcap1 outgate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xoutcap2 outgate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* precharge in shs
* In shs, while cds belongs to the signal memory, the output storage takes the pedestal current
* alone, diode-wired through its cascode at outcd, so that every line's shr starts from the dark
* state whatever the line before held. Its gate settles with a time constant of 0.37 us at dark
* at ss_cold; starting shr from the last line's value left a dark line after a full-scale line
* 0.11% of full scale off (lag) there. nfets alone, because outcd sits at the dark gate's
* 0.4 to 0.7 V; the gate's at L 0.5 to keep its leak in rd low.
xoutpre outgate shs_t outcd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutpreb outgateb shs2_t outcd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpedpre peddrain shs_l outcd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second half, its gate parked at vss at x1
xoutstoreb1 outdrain outgateb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xoutstoreb2 outdrain outgateb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
xoutswbn cds shr2_t outgateb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutswbp cds shr2_b outgateb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutoffb outgateb gsel_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutcapb0 outgateb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xoutcapb1 outgateb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xoutcapb2 outgateb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* CDS PARK
* Outside shs and shr nothing balances the signal memory, and cds would run up to vdd, push
* the signal cascode into triode and put a volt across the held gates' switches. A diode-wired
* nfet takes the excess instead. Parked at dark it holds cds near 0.53 V (tt), where the mirror's
* output carries 8% less than in shs; the mirror is back within 1% 0.2 us after shs rises.
xparkswn cds park_t parknode vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkswp cds park_b parknode vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkdiode parknode parknode vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.696 as=0.696 pd=5.38 ps=5.38

.ends cds_memory
