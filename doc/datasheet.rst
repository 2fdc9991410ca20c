Eupax column front end
======================

Eupax is the column front end of a linear push-broom image sensor for an Earth-observation
satellite, on SKY130 at 1.71 to 1.89 V and -20 to 85 C. Each column has a 3T current-mode gain
pixel whose low-Vt pfet transconductor (Mtr, ``pfet_01v8_lvt`` W 0.5 um L 0.5 um) works in triode.
A two-stage Miller amplifier holds Mtr's source-drain voltage Vsd, so the pixel's transconductance,
and with it the column gain, is proportional to Vsd (25 to 120 mV). A self-biased cascoded mirror
with a x1/x2 switch copies the pixel current into a switched-current CDS, which subtracts the reset
current from the signal current and holds the difference in a current memory that the ADC reads.
A 5-bit resistor-string DAC moves Vsd by about 1 mV a code at tt, following the res_high_po corner
(1.11 mV at ss_cold and 0.89 mV at ff_hot, from the Model table below), so that columns can be
trimmed to one gain in production. Every bias and the DAC string conduct only in the 8 us readout
window of each 125 us line.

Figures below come from named runs. "Extracted core" means the pixel, amplifier, mirror and memory
simulated from their extracted layout (capacitance only) with the DAC as schematic and the wiring
between blocks as estimated loads; signoff labels such a run "schematic", because one block is. The
column is not drawn whole.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Drawn
     - Area (um2)
   * - pixel
     - Mrst nfet; Mtr ``pfet_01v8_lvt`` in triode; Msel lvt W 8 um, the select and regulated
       cascode
     - 5.24 x 3.71 um
     - 19.4
   * - vsd_amp
     - two-stage Miller amplifier with a 2.2 pF MIM and a ``res_high_po`` nulling resistor, bias
       lines sampled in shs and held, 1 uA keep-alive into the sense node, power-down
     - 52.8 x 55.0 um
     - 2903
   * - mirror
     - self-biased cascode nfet mirror, second output gated by gsel through a transmission gate
       with an lvt pfet half
     - 72.0 x 11.5 um
     - 828
   * - cds_memory
     - signal memory (pfet lvt) and output memory (nfet lvt), each in two halves (the second used
       at x2), with cascodes whose gates are regulated from the storage drains, pedestal in shr
       (and into the output memory alone in shs), the output cascode's drain switched to cds or
       iout
     - 115.8 x 102.1 um
     - 11820
   * - trim_string
     - 32-segment ``res_high_po`` string centred on vref1, with its current source and sink, shared
       by the columns it trims
     - schematic
     - not drawn (184 of device W x L)
   * - trim_taps
     - a column's 32 active-low pfet tap switches onto its vref1t
     - schematic
     - not drawn (9.6 of gate)
   * - trim_logic
     - trim and gsel registered on en's rising edge, asynchronous reset to code 16 and x1, tap
       decoder
     - sky130hd cells, placed and routed by the stock OpenROAD flow in a 70 x 70 um die
     - 867 (cells)

The four drawn blocks take 15570 um2. Stacked as the wire loads of the column assume (amplifier,
mirror and memory under one another, at most 115.8 um wide and 172.2 um tall with the pixel), the
column without its DAC and logic fills about 19900 um2. The areas of the drawn blocks are their
bounding boxes as signoff reports them; the logic's is the cell area of the flow's final report,
126 instances with taps and the buffers that the flow added.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Level
     - Notes
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
     -
   * - vref2
     - reference
     - 1.55 V
     - Mtr's source line, from a source of 10 ohm or less, because its drop enters Vsd
   * - vref1
     - reference
     - vref2 - Vsd, 1.43 to 1.525 V
     - sets the gain, from 1 kohm or less
   * - vrst
     - reference
     - 0.65 V
     - reset level of pd
   * - pd
     - analog
     - 0.65 V falling to 0.15 V
     - photodiode node (the benches use the kit diode ``diode_pw2nd_05v5`` of 40 um2 with a
       photocurrent)
   * - ib_amp, ib_dac, ib_ped
     - bias current in
     - 1 uA each
     - from a pfet source, gated inside by en
   * - en
     - digital
     - high 8 us a line
     - no bias or string current flows while it is low; device leakage remains, largest at ff and
       85 C; also the trim register's clock
   * - rst_n
     - digital
     - active low
     - asynchronous reset of the trim register to code 16 and x1
   * - gsel
     - digital
     - high for x2
     - taken at en's rising edge
   * - trim[4:0]
     - digital
     - 0 to 31, 16 at reset
     - taken at en's rising edge, Vsd rises about 1 mV a code at tt, following the res_high_po
       corner (1.11 mV at ss_cold, 0.89 mV at ff_hot)
   * - rst
     - clock
     - vdd high, the anti-blooming level low
     - from the timing generator; see Over-exposure
   * - shs, shr, rd
     - clock
     - 0 to vdd
     - from the timing generator
   * - iout
     - analog out
     - sinks 1 to 10 uA
     - the ADC input, 0.9 V through 100 ohm with 1 pF in the benches

Line timing
-----------

.. list-table::
   :header-rows: 1

   * - Phase
     - Time in the 125 us line
     - Purpose
   * - en
     - 0 to 8.0 us
     - biases, DAC string, amplifier and pixel current on
   * - settle
     - 0 to 1.5 us
     - Vsd within 1% of final
   * - shs
     - 1.6 to 3.5 us
     - the signal memory tracks k(Isig + Ika), Ika being the keep-alive current; the output
       memory takes the pedestal current alone, so that shr starts from the dark state
   * - rst
     - 3.6 to 6.0 us
     - pd held at vrst; at the anti-blooming level outside its pulses
   * - shr
     - 3.8 to 5.9 us
     - the output memory tracks I0 + k(Isig - Irst)
   * - rd
     - 6.0 to 7.5 us
     - the output memory sinks its current from iout, valid from 6.2 us
   * - shutter rst
     - 7.6 to 7.95 us
     - starts the integration (120.55 us), which ends when shs falls in the next line

trim and gsel must be stable from 1 us before en rises to 100 ns after it (the flow's input
constraints); a change inside a line takes effect at the next line. en must fall in every line,
because the amplifier's bias lines are sampled again only in shs, and they droop by about 32 mV/ms
at 85 C while en is held high. iout is valid from 6.2 us, 0.2 us into rd: the output cascode's
gate stays biased through rd and only its drain is switched to iout, and at every setting iout is
then within 0.030% of that setting's full scale of its average over 6.3 to 7.45 us (row
``review_read_valid``, at most 0.1%; 0.030, 0.027 and 0.030% at tt, ss_cold and ff_hot, worst
at the lowest gain, extracted core, CI run of f0d64e8). The benches average iout over 6.3 to
7.4 us.

Gain settings and trim
----------------------

The column gain is G = k beta Vsd, with k = 1 or 2, and Vsd = vref2 - vref1 + (code - 16) times
the DAC step. The step is ib_dac's current times one res_high_po segment, so it follows the
resistor corner. The Model table below gives it at each corner, as the fall of vref1t a code.

.. list-table::
   :header-rows: 1

   * - Setting
     - vref1
     - Vsd at code 16
     - gsel
   * - lowest
     - 1.525 V
     - 25 mV
     - x1
   * - mid
     - 1.478 V
     - 72 mV
     - x1
   * - highest
     - 1.43 V
     - 120 mV
     - x2

A column is trimmed once, at mid gain, at 27 C and 1.8 V, and the code is then held over supply,
temperature and setting:

- Two flat fields (0.2 and 0.8 of full-scale light) are read at code 16 on the column, and their
  difference over the pd swing gives the gain.
- The real-number model, with coefficients from DC runs of the pixel, amplifier, DAC and mirror at
  27 C and 1.8 V, gives the gain at every code. The column's offset of Vsd is found from its
  code-16 gain, and the model picks the code nearest the reference gain.
- The code is confirmed on the column. After a confirmation the offset is found again at that code,
  and the search ends once the model picks a code already read, after three confirmations at most.

Results
-------

Every row is held at the three corners of the specification: tt (1.8 V, 27 C), ss_cold (ss,
1.71 V, -20 C, res and cap high) and ff_hot (ff, 1.89 V, 85 C, res and cap low). The tables below
are generated by ``doc/tables.py`` from the CI run of commit f0d64e8 on a clean clone, in which
every configuration but the column's ended SIGNOFF PASS, and the column's ended SIGNOFF OPEN on
the one pending row of the pair's crosstalk. The netlist column says what was simulated: "extracted
core" (see above), "extracted" for a block bench on its extracted block alone, "model" for the
model against the extracted core, "RTL" for the logic in Icarus and "flow" for the routed logic.

.. include:: results.rst

At 85 C the photodiode's dark current adds to the benches' light, so pd falls below 0.15 V in a
full-scale line at ff_hot, and the ff_hot figures are taken over that wider swing.

Each drawn block also has a configuration of its own, which runs DRC (KLayout and Magic), LVS
(Magic and netgen) and one row on the extracted block alone. All four ended SIGNOFF PASS in the
same run:

.. list-table::
   :header-rows: 1

   * - Block row (extracted)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - pixel: Mtr alone, INL at Vsd 72 mV
     - at most 2% FS
     - 0.950
     - 0.912
     - 1.13
   * - mirror: x1 and x2 ratio error
     - at most 1%
     - 0.203
     - 0.156
     - 0.248
   * - vsd_amp: loop phase margin, amplifier alone
     - at least 55 deg
     - 87.6
     - 93.0
     - 76.9
   * - cds_memory: CDS transfer error, memory alone
     - at most 1% FS
     - 0.199
     - 0.220
     - 0.314

The sign-off's extraction counts each MIM's plate capacitance twice (84 aF/um2, beside the kit's
MIM device), so Cc extracts about 4.4% high and the memory's storage capacitors 4 to 5% high. The
MIM plate capacitance note, made by ``make mim-plates`` from the runs of commit de9673b, reruns the
loop, settling and memory rows with that term taken out of the extracted netlists: every row
holds, the phase margin 0.4 to 0.7 deg lower (75.5 deg at ff_hot), settling 12 to 30 ns faster,
the memory error at most 0.011% of full scale higher, the memory's cascode margins within 0.1 mV
and its early read within 0.0007% of full scale of the extracted figures. The item stands in ``signoff/pending``.

Operating points on the schematic (``signoff/schematic.toml``, same run):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Mtr's triode margin at reset (``review_mtr_triode``)
     - at least 0 mV
     - 316
     - 147
     - 490
   * - amplifier headroom at vref1t 1.414 V (``review_amp_headroom``)
     - at least 50 mV
     - 299
     - 230
     - 204
   * - amplifier headroom at vref1t 1.541 V (``review_amp_headroom_high``)
     - at least 50 mV
     - 173
     - 101
     - 204
   * - Msel gate at the largest current (``review_msel_gate``)
     - at least 0.3 V
     - 0.833
     - 0.673
     - 1.01

The crossings of the specification's ranges (ss -20 C 1.71 V with passives low, ff 85 C 1.71 V,
fs 85 C 1.71 V, ss 85 C 1.71 V, sf -20 C 1.71 V, fs -20 C 1.71 V, ff 85 C 1.89 V with passives
high) are run on the
schematic: their rows in CI (the last table above) and each block's shortest bench in the
Crossings note (``make crossings``). Every case there is met.

Model
-----

``model/column.sv`` is a real-number model of the column for Icarus Verilog. Its equations, in the
order of the signal:

- Mtr in triode: I = Vsd (g0 + g1 u + g2 u^2 + g3 u^3) - Vsd^2 (h0 + h1 u), with u the gate drive
  vref2 - pd less 1.15 V. The coefficients are a least-squares fit to a DC sweep of the pixel block
  (pd 0 to 0.7 V, Vsd 20 to 136 mV), which leaves at most 0.2% of the largest current.
- Vsd = vref2 - R I - vref1t - Vos, with R the 10 ohm of vref2's source, vref1t = vref1 + offset +
  (code - 16) step from the DAC's 32 taps, and the loop's offset Vos linear in the pixel current
  and in vref1t, from operating points of the amplifier in its loop with the pixel.
- The mirror's output over its input at x1 and at x2, each a line in the input current (Ipix plus
  the keep-alive current), from a DC sweep of the mirror block.
- The CDS: the signal sample at shs's fall, the reset sample at shr's fall, and iout = I0 + g
  (signal - reset) read through the output conductance into the ADC. I0 and g, for x1 and x2, come
  from transients of the memory block sunk by a kit mirror at the corner's mid-gain dark and
  full-scale currents, and the output conductance from two ADC levels.

The model takes pd at the sampling edges, so the pull of en's edges on pd (design-review finding
13) and the diode's leakage enter it as the column shows them. Bench ``model`` fits every
coefficient at the corner, runs two settled lines of the extracted column (dark and mid-scale, mid
gain), gives the model the same pd levels, and compares the CDS signal, the mid-scale line less the
dark line:

.. list-table::
   :header-rows: 1

   * - Bench ``model``, CI run of f0d64e8
     - tt
     - ss_cold
     - ff_hot
   * - CDS signal, column (uA)
     - 1.331
     - 1.381
     - 1.264
   * - CDS signal, model (uA)
     - 1.335
     - 1.377
     - 1.269
   * - error (row ``model_agreement``, at most 3%)
     - 0.33%
     - 0.23%
     - 0.45%
   * - mid-scale iout, model against column
     - 2.35%
     - 2.44%
     - 1.61%
   * - DAC step (mV a code, vref1t)
     - -0.999
     - -1.106
     - -0.887
   * - keep-alive current (uA)
     - 1.04
     - 0.79
     - 1.09

The model's dark line is 4.7%, 5.7% and 2.6% above the column's at the three corners, so the
absolute iout of the mid-scale line differs more than its signal. The row judges the signal.

The records too long for CI run on the model (``make model-records``): the transfer and
nonlinearity at every setting and at codes 0, 16 and 31, and 300 trimmed columns a corner whose
blocks' mismatch is drawn from 30 fixed-seed samples of DC block runs. They are in the Model
records note, generated from the model runs of commit 39f1fd6, and every record meets the
specification's limits there. The model's nonlinearity at mid gain (0.90% FS at tt) is higher than
the column's (0.73%), because the model carries Mtr's curvature alone. The model leaves out the
memory's mismatch, the memories' settling and the first line after power-up.

Production trim
---------------

Bench ``trim`` trims 20 fixed-seed mismatch samples at each corner, as the production flow does
(see Gain settings and trim), and judges each against the mismatch-free column at the corner. In
the CI run of f0d64e8 the 60 samples took 33 confirming runs on transistors, at most two for a
sample. Where the model picks code 16, the code-16 reading confirms it. The mismatch-free column's
runs are the same for every sample of a corner, so the first sample to need one makes it and the
others read its figures.

.. list-table::
   :header-rows: 1

   * - Gain at mid gain, 20 samples (transistors), CI run of f0d64e8
     - tt
     - ss_cold
     - ff_hot
   * - before trim, 27 C and 1.8 V: sigma
     - 1.56%
     - 1.68%
     - 1.46%
   * - before trim, worst
     - 4.52%
     - 4.74%
     - 4.29%
   * - after trim, held at the corner: worst against the mismatch-free column
     - 0.65%
     - 0.62%
     - 0.77%
   * - after trim: worst against the samples' mean (at most 2%)
     - 0.67%
     - 0.65%
     - 0.79%
   * - codes used
     - 13 to 18
     - 13 to 18
     - 12 to 18
   * - gain runs on transistors a sample, and shared runs read
     - 1.55, 0.95
     - 2.65, 1.9
     - 2.7, 1.9

At tt the search condition is the corner itself, so the searched gain is the held one and no
separate corner runs are made.

The spread about the samples' mean is judged by ``eupax.trim_spread`` in ``make signoff``, because
signoff judges each sample against a fixed figure only. It requires all three corners and fails
when the untrimmed gains spread by less than 0.5% (1 sigma), as samples that do not differ would. In the CI run of f0d64e8 the untrimmed spread was 1.56, 1.68 and 1.46% (1 sigma) and every
trimmed sample was within 0.67, 0.65 and 0.79% of its corner's mean at tt, ss_cold and ff_hot.

Offsets and the other settings after a mid-gain trim, from the 300 trimmed columns of the Model
records (the model, mismatch of pixel, amplifier, DAC and mirror drawn):

.. list-table::
   :header-rows: 1

   * - Model records, commit 39f1fd6
     - tt
     - ss_cold
     - ff_hot
   * - gain at mid gain, sigma before and after trim
     - 2.34%, 0.38%
     - 2.55%, 0.47%
     - 2.23%, 0.36%
   * - dark output against the mismatch-free column, sigma before and after trim
     - 2.0 nA, 0.5 nA
     - 1.7 nA, 0.3 nA
     - 10.6 nA, 3.0 nA
   * - gain at lowest setting after the mid-gain trim: sigma, worst from the mean
     - 1.48%, 3.77%
     - 1.81%, 4.60%
     - 1.34%, 3.52%
   * - gain at highest setting after the mid-gain trim: sigma, worst from the mean
     - 0.28%, 0.81%
     - 0.42%, 1.06%
     - 0.30%, 0.77%

A column trimmed at mid gain is therefore within about 1% at the highest setting but up to 4.6% off
at the lowest, where a millivolt of the amplifier's offset is 4% of Vsd (design-review finding 15).
Trimming each setting on its own would need a code a setting.

First lines after power-up
--------------------------

Bench ``first_line`` reads four lines of mid-scale light from the power-up state, against the
fourth, and then switches gsel from x1 to x2 at Vsd 120 mV, with mid-scale and with dark lines,
against a settled x2 line, in % of full scale (extracted core, CI run of f0d64e8):

.. list-table::
   :header-rows: 1

   * - Line
     - tt
     - ss_cold
     - ff_hot
   * - first after power-up, lowest gain at code 0
     - 59.2
     - -3.15
     - -19.9
   * - first after power-up, highest gain
     - -4.31
     - -3.53
     - -19.4
   * - second after power-up, worst of both (row ``review_second_line``)
     - 0.0420
     - 0.0118
     - 0.0020
   * - first x2 line after a change from x1, mid-scale
     - -0.0049
     - -0.0024
     - -0.0055
   * - first x2 line after a change from x1, dark
     - -0.0151
     - -0.0562
     - -0.0034
   * - second x2 line, worst of both (row ``review_switch_second_line``)
     - 0.0006
     - 0.0007
     - 0.0026

The first line after power-up must be discarded. Since the output memory is precharged to the
pedestal current in every shs, the first x2 line after x1 lines is within 0.06% of full scale in
these runs; the line after a change of gsel is still to be discarded, because only these two light
levels at Vsd 120 mV were run. At lowest gain the first line after power-up reads high at tt,
because the signal memory's held gate starts from its power-down level.

Over-exposure
-------------

Light far past full scale (sun glint, a cloud edge) drives pd below ground late in the integration.
rst's low level is therefore an anti-blooming level: the gate voltage of a replica of Mrst (nfet
W 0.42 um L 0.5 um, diode-connected) at 0.3 nA, 0.33 V at tt, 0.44 V at ss_cold and 0.21 V at
ff_hot. The timing generator must drive rst between this level and vdd. Mrst then spills the excess
photocurrent to vrst, and pd stays above -0.07 V at ten times full scale. Note that the kit's
photodiode model does not hold beyond 0.1 V of forward bias, where a transient stops. The 0.65 to
0.15 V swing is not touched. The level costs leakage at the bright end: Mrst leaks 5.6 pA at pd
0.15 V at ff 85 C, beside the photodiode's own 26.6 pA there.

Bench ``glint`` reads, at highest gain and code 31 (the largest current), two unmeasured lines, a
settled dark line, a full-scale line, lines at three and ten times full scale and two dark lines
(extracted core, CI run of f0d64e8):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - glint output over full-scale output, 3x and 10x (row ``review_glint_output``, at least 1)
     - 1.27, 1.34
     - 1.26, 1.31
     - 1.17, 1.25
   * - first dark line after the glint, % FS (row ``review_glint_recovery``, at most 0.1)
     - 0.0016
     - 0.0011
     - 0.0030
   * - lowest pd in the glint lines, V (row ``review_glint_floor``, at least -0.08)
     - -0.0656
     - -0.0613
     - -0.0662

The column is not clipped at full scale: a glint line reads above the full-scale output, and the
line after it is a valid dark line.

Noise
-----

Read noise is an estimate from .noise at the shs, shr and rd operating points, each source combined
with the CDS weighting over 1 Hz to 10 MHz, plus the memories' sampled kT/C, referred to pd at the
highest gain by the gain measured at iout between operating points 10 mV either side on pd (1 to
1.5% below twice the pixel's own dIpix/dpd at tt). The bench fails when Vsd is more than 1 mV off its
setting or a held bias line is more than 0.05 mV off its diode. Terms at full scale, the worse
light level, in uV rms (bench ``noise``, CI run of f0d64e8):

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - Mtr
     - 189
     - 159
     - 222
   * - amplifier, DAC and references (loop)
     - 319
     - 247
     - 443
   * - mirror, Msel and keep-alive
     - 305
     - 282
     - 332
   * - memories, with their sampled kT/C
     - 248
     - 236
     - 290
   * - of which sampled kT/C
     - 160
     - 151
     - 160
   * - read phase (output memory into the ADC)
     - 269
     - 267
     - 297
   * - other
     - 16.9
     - 18.6
     - 15.4
   * - total (at most 800)
     - 604
     - 542
     - 727

The stretch goal of 400 uV rms at tt is missed (604 uV).

.. image:: noise.png

Power
-----

Bench ``power`` integrates every supply, reference and bias pin (at vdd) and the output load over
one 125 us line at highest gain and full-scale light (tt, CI run of f0d64e8):

.. list-table::
   :header-rows: 1

   * - Part
     - uW
   * - vdd, with the bias currents counted at vdd
     - 4.40
   * - references (vref2, vref1, vrst)
     - 0.44
   * - output load (ADC input)
     - 0.11
   * - average
     - 4.94 (at most 5)

The current in the 8 us window is 37.9 uA, against 32.1 uA in the CI run of 03eac97 (4.27 uW). The
5.8 uA added (0.67 uW on average) are the regulated memory's: its cascodes' amplifiers, the
replica of the signal storage device, their references, and the pedestal's flow into the output
memory in shs. They were not broken down part by part. The power row is met with 1.1% to spare.

Column pair
-----------

Two columns share one trim string: the string with its source and sink is drawn once
(``trim_string``), and each column has its own taps (``trim_taps``), code, gsel and logic.
``cells/column_pair.spice`` wires the pair. Both columns' trim_logic run in one co-simulation
(``rtl/trim_logic_pair.sv``). The locked rows are judged on the single column, and the pair has
rows of its own (figures at tt, ss_cold and ff_hot, schematic DAC and extracted core, CI run of
f0d64e8):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ``pair_function``: each column's worst line's transfer error, the worse column (a at code 16
       and x1, b at code 31 and x2)
     - at most 5%
     - 0.561
     - 0.624
     - 0.598
   * - ``pair_taps``: Vsd of b less a's, both dark, against 15 mV
     - -3 to 3 mV
     - 0.005
     - 1.59
     - -1.67
   * - ``pair_crosstalk``: largest change of one column's output while the other steps its code,
       switches gsel and takes ten times full-scale light, % FS
     - at most 0.05
     - 0.0473
     - 0.0364
     - **0.0582**
   * - ``pair_string_settle``: vref1t of both columns within 50 uV after en rises, highest gain,
       codes 0 and 31 and then 16, us
     - at most 1.0
     - 0.707
     - 0.993
     - 0.536
   * - ``pair_string_step``: vref1t - vref1 against (16 - code) mV, worst of both, mV
     - at most 3.2
     - 0.025
     - 1.71
     - 1.84
   * - ``pair_power``: half the pair's average power, highest gain, full scale, uW
     - at most 5
     - 4.80
     -
     -
   * - ``trimmed_gain_pair``: 10 pairs trimmed, the worse column against the mismatch-free column
     - at most 2%
     - 0.680
     -
     -

The pair's mismatch run is judged at tt in CI. ``make trim-pair`` runs the same 10 pairs at the
three corners, and its Trim of column pairs note (from commit 9bf5b6b) gives every column within
0.69, 0.85 and 0.74% of its corner's mean and 0.68, 0.86 and 0.66% of the mismatch-free column at
tt, ss_cold and ff_hot. ``make crossings`` (commit 09f6fd2) runs the pair's string bench at the
seven crossings, where it settles within 0.71 us and every case is met.

Crosstalk reaches the other column through vref2. Both pixels draw their current from vref2 through
its one 10 ohm source, so a glint line in one column lowers vref2 by about 27 uV in shs only, and
the other column's Vsd falls with it in its signal sample but not in its reset sample. With the
source at 1 mohm the crosstalk reads 0.0033% at tt. The row is missed at ff_hot and stands in
``signoff/pending``: a column pair needs a vref2 source with at most about 7 ohm common to the
columns, or a vref1 that follows the local vref2. The code steps and the gsel change of the other
column move the victim by at most 0.01% of full scale. The tt figure moves by about 0.004% with the
simulator's tolerance (0.0516% in a run of 09f6fd2), so it is not a margin.

Sharing the string halves its 0.169 uW and its ib_dac pin's 0.115 uW for each column, so a column
of the pair draws 4.80 uW at tt against 4.94 uW alone.

Logic
-----

``rtl/trim_logic.sv`` holds the line register and the tap decoder:

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Reset
     - Taken
   * - code
     - 5
     - 16
     - trim[4:0] at en's rising edge
   * - gsel_q
     - 1
     - 0 (x1)
     - gsel at en's rising edge

tap_n[code] is low and every other tap high. Bench ``logic`` runs a self-checking Icarus testbench
of the logic driving the model (every code at x1 and five at x2, pins moved inside a line, reset
inside a line, Vsd and iout checked against the model's step) and a reset test with en, gsel and
trim unknown. Bench ``flow`` takes the logic through the stock OpenROAD flow on sky130hd with en
as a 125 us clock, the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty and a 5%
derate; both lie beyond the specification's supply and temperature range. Inputs settle 1 us
before en rises and hold 100 ns after it, and the taps are due 100 ns after it, a tenth of the
DAC's settling.

.. list-table::
   :header-rows: 1

   * - Figure (CI run of f0d64e8)
     - slow
     - fast
   * - setup slack (ns)
     - 96.9
     - 99.0
   * - hold slack (ns)
     - 1.43
     - 0.497
   * - route violations
     - 0
     -
   * - logic bench failures, unknown outputs after reset
     - 0, 0
     -

Plots
-----

Made by ``doc/plots.py`` (``make plots``) from runs at tt on the extracted core, commit 851efb0
(its working tree held edits to documents only, so the plots say 851efb0-dirty).

.. image:: transfer.png
.. image:: loop.png
.. image:: settle.png

Layouts, made by ``doc/layouts.py`` from the GDS of ``layout/draw.py``:

.. image:: layout_pixel.png
.. image:: layout_vsd_amp.png
.. image:: layout_mirror.png
.. image:: layout_cds_memory.png

What was not run
----------------

- The column is not drawn whole. The wiring between blocks is an estimate, and the DAC is
  schematic.
- Noise is a .noise estimate at three operating points, because ngspice has no periodic noise
  analysis.
- The model's records draw no mismatch of the memory.
- The column pair is simulated on the schematic of its wiring, with estimated loads on the tap
  lines, and its mismatch run is judged at tt alone in CI (the three corners by ``make trim-pair``).
  The pair's crosstalk is judged at the three corners but not at the crossings.
- The rows with the MIMs' doubled plate capacitance taken out were run once, outside CI.
- The glint bench runs at the three corners, not at the crossings.
