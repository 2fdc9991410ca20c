Design failures
===============

Each note gives the failure as it was seen, its cause and the fix. Figures name the run that made
them; all are schematic unless said otherwise.

Regular-Vt transconductor below threshold at reset
--------------------------------------------------

With the regular ``pfet_01v8`` (W 2.8 um, L 2.8 um) as Mtr, the pixel carries only 1.5 to 2.1 nA at
reset (pd 0.65 V) at ss_cold, against 0.4 to 1.6 uA with the low-Vt device. Its Vdsat falls to a few
kT/q there, so the triode margin (Vdsat - Vsd) at reset is 10.8 mV at Vsd 25 mV, -36 mV at 72 mV and
-100 mV at 136 mV. The dark current is then a few hundred times too small, the CDS output is no longer
linear in pd near dark, and Msel, the mirror and the loop starve.

- Run: ``make pixel-regular`` (bench ``pixel_regular`` at ss_cold, schematic).
- Cause: Vsg at reset is 1.55 - 0.65 = 0.90 V, below the regular device's threshold (about 1.09 V at
  ss, -20 C).
- Fix: Mtr is ``pfet_01v8_lvt``. Bench ``pixel`` at ss_cold gives a triode margin at reset of 97 mV at
  Vsd 136 mV (Vdsat 0.233 V), 161 mV at 72 mV and 208 mV at 25 mV.

Amplifier
---------

- Keep-alive current 0.77 uA instead of 1 uA. The keep-alive pfet sits at a lower Vds (0.27 to
  0.37 V) than its diode (0.48 V), so a 2:1 mirror fell short. Fix: W 10 um (2.5:1), giving 0.94 to
  0.98 uA at tt.
- Bias chain as the largest noise source above 1 MHz (71 of 140 uV rms to 10 MHz at L 2 um, gm/ID
  13). Fix, in part: L 4 um and gm/ID 10, 123 uV in all. The read-noise row is still open.
- Input-pair flicker of 10.9 uV to 1 kHz at W 15 um, L 2 um a side. Fix: W 27 um, L 4 um, which
  halved it; the worst phase margin fell to 82 degrees at tt.
- Amplifier current 8.45 uA against its 8 uA budget, because the tail and the stage-2 sink sit at a
  higher Vds than the bias diode. Fix: W 2.3 um instead of 2.52 um, 7.8 uA.

Loop benches
------------

- Figure names lost their suffix: ``set point = 1414_dark`` is read by ngspice as the number 1414.
  Fix: labels that start with a letter (``code31_dark``).
- Vsd read as -0.13 mV in the loop bench: it was taken from the AC plot, which holds small-signal
  values. Fix: an ``op`` before the AC runs.
- Every point of a loop run at full scale: in ``.control``, ``if $light = dark`` compares with a
  vector named ``dark`` and always took the else branch. Fix: loops over numeric pd levels.
- Vsd settling read 1.62 to 1.64 us on the real memory: the first shs edge, with the CDS node coming
  up from 0 V, kicks Vsd through the mirror by about 4% for 50 ns. The settling time is taken up to
  1.59 us (before shs), and the kick is printed apart (``vsd_shs_shift_pct``, at most 0.06% at the
  end of shs).

CDS memory
----------

- 16% transfer error at ff_hot. The lvt halves of the switches (L 0.35 um) leaked about 35 nA each at
  85 C once the CDS node floated up near vdd, walking the held gates by several mV; the pedestal
  switch leaked 86 nA onto the CDS node during shs. Fix: L 1 um on every lvt switch half (about
  0.2 nA), and a park clamp that holds the CDS node near the output gate's level outside shs and shr.
- At ss_cold the run stopped at the first shs edge (timestep too small) with the CDS node floated to
  1.65 V. The park clamp keeps the node at 0.5 to 0.9 V, and the run completes.
- A false 28% mirror error while debugging: a source current read at one instant (``find ... at=``)
  caught integration ringing. The bench averages every current over a window.

Trim DAC and logic
------------------

- The top half of the string read 2.5% low at tt and put 25 nA into vref1: the source pfet sat at a
  Vsd of 0.17 to 0.44 V against 1.1 V on its diode. Fix: a sink cascode gated by vref1, and the diode
  leg cascoded from the sink node, so both pfets see about the same Vsd.
- With the diode-leg cascode at W 0.5 um the diode left saturation at ss_cold and the top current
  read 8% high. Fix: W 1 um.
- Minimum tap switches (W 0.42 um) put about 10 kohm in series with vref1t, 13 nV/sqrt(Hz) at code 16.
  Fix: W 2 um, 7.3 nV/sqrt(Hz) in all.
- In the co-simulated DAC bench, trapezoidal integration gave a false capacitor current that pulled
  vref1t by up to 0.3 mV and read the settling as 1 us. The bench runs with ``method=gear``.
- The logic wrapper listed as a signoff cell lost its ``$ROOT`` path, which is filled in only in decks
  and the files they include. The wrapper is included by ``cells/column.spice`` and the DAC bench.

Column benches
--------------

- The first Mtr (W 2 um, L 2.8 um) gave 5.1 uA at full scale and Vsd 120 mV (tt), not the 7 uA of
  the power budget: scaling from a W/L 1 device at L 2 um missed the length dependence. Fix: W 2.8 um,
  L 2.8 um, 7.1 uA (bench ``pixel``).
- The function figure could not be read from the column log: an ``avg`` measure prints its window
  after the value (``iout_1 = ... from= ... to= ...``), which the log reader took for a garbled line.
  The reader now accepts a trailing window and still refuses any other text; a test holds the case.
- Read noise at ff_hot rose by 143 uV from the photodiode's shot noise on the bench's 1 Gohm hold of
  pd, in the signal sample only. Dark-current shot noise is not read noise, and its level was set by
  the hold resistor; the photodiode, the holds and the ADC's 100 ohm are left out of the noise sums,
  and the deck says so.
- Mirror start-up read 1.009 us against 1 us at tt: before shs the CDS node is held by nothing, so
  the mirror's output sat in triode near 0.12 V and its current crept up with the node. The start-up
  bench raises shs with en, so the mirror works into the tracking signal memory, its load in a line;
  the start-up is then 0.49 us at tt.
- At ss the step control stalled (timestep too small) where rst falls as rd rises, at 6.0 us into a
  line, and at the floating photodiode; it was seen in the linearity, CDS memory and trim benches.
  Shifting rd by 50 ns cleared it, so it is numerical. Fix: ``reltol=1e-4 chgtol=1e-16`` for every
  simulation (``[spice]`` in ``signoff/parts/benches.toml``); gear integration alone did not clear every case.
- The co-simulated logic does not survive ``reset`` between transients in one ngspice run: after the
  second ``tran`` two tap selects read low at once. Benches with the logic run all their lines in one
  transient, and the trim search, which needs many runs, holds the logic's outputs at the code's
  levels on the analog column (its polarity is covered by the ``column_trim`` bench with the logic).
- The dark line of a gain check at x1 against bright lines at x2 reads 3.9% high, because the dark
  line's own small signal (pd 18 mV below vrst after en's edge) is scaled by the other k. The
  ``column_trim`` measure takes the pedestal from the dark and reference lines, which share a setting.

Corners and noise rework
------------------------

All figures in this section are from the schematic, from ``signoff sim`` runs of single benches
on working copies while the design was changed; the runs that back the final figures are named in
the datasheet and in the Crossings note.

- Nonlinearity at ss_cold read 2.57% of full scale once the line benches ran a leading line. Cause:
  the long-channel Mtr (W 2.8 um, L 2.8 um) alone gives 2.6% at ss_cold, because its slope falls
  toward dark. Fix: W 0.5 um, L 0.5 um, where velocity saturation at the bright end balances the
  droop; 0.6 to 1.9% alone over the corners and crossings (worst at fs, -20 C), 0.4 to 1.8% for the
  column (bench ``linearity``).
- With that Mtr the pd node lost half its capacitance (the gate was about 50 fF of 100 fF), so the
  benches' fixed photocurrents drove pd below 0 V and the line benches stopped with "timestep too
  small" at rst. Fix: the bench light source scales full scale to a 0.5 V swing of the corner's own
  photodiode (``bench_light``); the photodiode's capacitance differs by 1.4 between corners.
- Read noise reached 1185 uV rms at ff_hot with the short Mtr (999 uV before), every term a few
  hundred uV and most of it above 300 kHz. The fixes, in the order they were found to matter:
  doubling the memories' capacitance at x2 (1185 to 961 uV), sampling the amplifier's bias lines at
  shs (a further 100 uV), and twice the input-pair current with a short, wide pair (to 705 uV).
- Doubling the memories' capacitance in every setting left 1.1% of a full-scale line in the next
  dark line at lowest gain, ss_cold (0.005% before), because the memories at 0.6 to 1.6 uA settle
  slowly. Switching extra capacitors onto the held gates at x2 failed three ways: a tie-off device
  at L 0.15 leaked 0.2 nA onto the gate at 85 C; bottom plates left floating at x1 pumped charge
  when coupled below vss or above vdd (11% error at ff_hot); an nfet-only switch was too resistive
  at the x2 gate level at ss_cold (3 to 12% error). Fix: each memory as two halves, the second
  sampling from cds only at x2; lag is under 0.08% at every setting.
- Loads at gm/ID 8 in the amplifier, for less noise, took the input pair to -43 mV of headroom at
  sf, -20 C, 1.71 V (vref1t 1.541 V). Fix: an input pair at L 0.5, whose higher threshold buys the
  headroom, with loads at gm/ID 13; 60 mV at sf -20 C.
- A drive at a quarter of its first width with the Miller capacitor doubled made the loop
  unstable (phase margin -34 degrees at ff_hot): the nulling zero and the second pole had moved.
  Fix: the drive at the loads' current density and 70 uS.
- The parking devices of the held bias lines (L 0.15) leaked about 0.1 nA at 85 C into a 1 Gohm
  bench hold and starved the keep-alive current to 0.22 uA; in a line the same leak droops the held
  line. Fix: L 2 parks, pA leaks.
- Bias mirrors at L 8 (lower gm/ID for less noise) slowed the bias lines so that Vsd settled in
  1.52 us at ss_cold. Fix: L 4.
- Degenerating the output memory (20 kohm) raised the read-phase noise, because the read cascode's
  gate noise then reached iout, and lifted the CDS node in shr above what the signal memory can
  source at 1.71 V. A capacitor on the output storage drain, to filter the read, did the same
  (1645 uV). Both dropped; the output storage became lvt instead, which lowers the CDS node in shr
  by about 0.1 V.
- Memory error at fs, 85 C, 1.71 V reached 1.7% at x1 full scale: the split halves carry the x1
  current in half the width, and the CDS node's swing between shs and shr met the mirror's output
  conductance. Longer mirror cascodes fixed it but slowed the mirror start-up past 1 us; signal
  halves of W 14 um (0.86%) were kept.
- The power bench measured its first line from the power-up state: 3.65 uW at tt for the first cut,
  and 4.76 uW for the reworked column once a settled line was measured. Parking the signal memory
  before shs saved 0.33 uW but left the mirror's output without a load until shs, so its start-up
  could not settle after enable. Fix: the signal memory is parked during rd, when its current is not
  used; 4.41 uW.
- In the DC benches the amplifier's hold latch is bistable with shs low, and the noise bench's reset
  and read points picked the wrong state. Those points now hold the latch set through 10 kohm, as it
  is in a line, and the bench fails if the held bias line is off its diode.
- The start-up bench's probe current alternated between 0.84 and 1.08 uA from step to step, so the
  1% settling was never reached. Fix: gear integration in that bench.
- The pixel bench held Msel off with its gate at its source; at 85 C the lvt Msel then leaks into
  the current that the nonlinearity is measured from. Fix: the gate 0.3 V above the source.

- Mirror start-up read 1.02 us at fs, -20 C, 1.71 V: the regular nfet that joins the amplifier's
  bias diode to its held line passes 0.85 V with only 0.86 V of gate drive there, so the held line,
  and with it the keep-alive and tail currents, crept for a microsecond. Fix: lvt sample switches;
  0.38 us. The start-up bench also gives the memory an shs that rises with en, so the mirror works
  into the tracking memory from the start, as the amplifier's own shs must stay at 1.6 us.

Drawn blocks
------------

Figures in this section are from ``signoff sim`` runs of single benches, with the four drawn blocks
extracted and the DAC as schematic unless said otherwise.

- A dark line after a full-scale line read 0.27% of full scale high at tt (bench ``lag``, row
  ``review_lag``, at most 0.1%) with all four blocks extracted, against 0.03 to 0.06% with one of
  pixel, amplifier or mirror extracted and 0.25% with the CDS memory alone. Two causes, both in the
  memory. First, the output gate is sampled in shr while the signal gate holds, and it moves by the
  last line's signal: their wires ran side by side on parallel met1 spines and met2 tracks, and the
  output and signal capacitor groups faced each other across 2.4 um, which joined each pair by about
  4 fF. Fix: a supply spine and supply tracks between the held wires, and a vss strip on met4
  between the capacitor groups; 0.6 to 0.9 fF remain, and the lag fell to 0.13%. Second, the output
  memory was drawn as fingers of W 0.6 um, whose narrow channel gives gm/ID 13 at the dark current of
  a half where W 1.2 gives 16.6; with the wiring capacitance, the output gate was still 0.3% of its
  step from its final value at the end of shr.
- Fingers of W 1.2 um brought the lag to 0.045% at tt (0.054% at ss_cold) and the memory error at tt
  from 0.61 to 0.50%, but the larger gm of the output memory raised the read noise to 725 uV at
  ff_hot (extracted; the CI run of that design) and at fs 85 C 1.71 V (schematic, row
  ``crossing_read_noise``), past the 720 uV that the plan keeps at every corner and crossing on the
  schematic. Fix: fingers of W 0.9 um (gm/ID 15.1), in the layout and in the schematic as two
  devices a half: read noise 703 uV at fs 85 C 1.71 V (schematic) and 705 uV at ff_hot (extracted);
  lag 0.057% at tt and 0.083% at ss_cold (extracted).
- The CDS park was meant to keep the mirror's output in saturation until shs. A copy of the
  ``startup`` bench with the memory on the line's own shs (tt, not committed) shows cds parked at
  0.53 V at dark, where the mirror carries 1.29 uA against 1.41 uA once the signal memory tracks.
  The current is back within 1% 0.2 us after shs rises, well inside the 1.9 us of shs, so the
  design stands. The start-up bench keeps the memory tracking from en, because the parked current
  is not the one that is sampled; with the parked value as its final value the same copy read
  0.71 us.

Model and trim
--------------

- The model's first default for the DAC step was +1 mV a code, so Vsd fell as the code rose. The
  model bench's DAC run fits -0.999 mV a code at tt (vref1t falls, Vsd rises). Fix: the default is
  -1.0 mV, and the records and the production trim take the fitted step of each corner.
- The model bench stopped with "ngspice failed" on a good column run: its log check looked for the
  word "failed", which ngspice also prints ("Dynamic gmin stepping failed") when one method of
  finding the operating point gives way to the next. Fix: the check looks for errors and aborts only, and every figure is read
  through the measure checks, which fail on a failed measure.
- The first run of ``make model-records`` failed in every mismatch sample at ss_cold and ff_hot and
  in 4 of 30 at tt: "dac_24 is not printed". ngspice's notes on stderr, written to the same log as
  its printed values, had cut into the line ``dac_24 = -7.413...``. Fix: each ngspice and Icarus
  run of the model, trim and logic benches writes stderr to a file of its own, and the log check
  reads both.

Logic flow
----------

- After global route the stock flow writes the clock again from its period alone, so en became a
  50% clock (62.5 us high) in the routed and final SDC. No path of the trim logic uses en's falling
  edge, so slack did not move. Fix: the SDC is read again after global route
  (``flow/restore_clock.tcl``), and the final SDC keeps the 8 us window.

Repairs of the drawn column
---------------------------

- A line of light three times full scale stopped the column bench at tt with "timestep too small"
  at 194.7 us, late in the integration. The cause is the kit's photodiode model
  (``diode_pw2nd_05v5``): its sidewall charge changes form at 0.1 V of forward bias (php 0.2 V times
  the default fcs 0.5), and the transient stops when pd crosses -0.1 V. The diode alone on 6 fF at
  0.6 nA stops the same way at tt, -20 C and 85 C, with gear integration too. Mrst with its gate at
  0 V clamps pd only at -0.23 to -0.41 V over the corners. Fix: rst's low level is an anti-blooming
  level, the gate voltage of a replica of Mrst at 0.3 nA, so that Mrst spills the excess to vrst and
  holds pd above -0.07 V at ten times full scale (bench ``glint``, extracted core).
- A fixed anti-blooming level was tried first. Mrst's threshold moves by about 0.2 V over the
  corners: a gate at 0.15 V clamps at -0.115 V (ff 85 C) to -0.294 V (fs -20 C), and lifting fs -20 C
  above -0.08 V needs about 0.45 V, which leaks hundreds of pA at ff 85 C. Fix: the replica level
  above. It still costs leakage, because a MOS clamp gives up about 37 mV per factor e of current at
  85 C: Mrst leaks 5.6 pA at pd 0.15 V at ff 85 C against 0.34 pA with its gate at 0 V, beside
  26.6 pA of the photodiode's own leakage there.
- The first glint bench read the dark line after ten times full scale 0.124% of full scale high at
  tt, because the light fell 4 ns after the shutter release and left 0.2 mV on pd. Fix: the bench's
  light changes inside the shutter reset.
- At ss_cold the dark line after a single unmeasured line was 0.030% of full scale short of a
  settled one, so recovery read 0.106%. Fix: the glint bench runs two unmeasured lines (0.076%).
- The mirror's x2 gate switch had a regular pfet half, barely on at col's 0.9 to 1.0 V at ss_cold,
  and the mirror's x2 output took 1.07 us to settle to 0.1% after a step from 9 to 3 uA (bench
  ``mirror_step``, extracted). Fix: an lvt half, W 0.84 L 0.5, which settles in 0.31 us.
- The nbiash shield's first tie failed DRC (met2 enclosure of via1 75 nm against 85 nm). Fix: the
  tie runs 160 nm past the rail centre. nbiash in the inputs row could not drop to met1 under the
  shield, because every vss stub crossed that row's lower tracks. Fix: the row's two nbiash drains
  are placed ahead of the vss stubs, and ``layout/draw.py`` stops with an error if a stub ever crosses
  the shielded track.
- With the amplifier itself as the DAC bench's load, the hold read at ss_cold rose to 74 uV against
  the 100 uV limit, because the read at 0.9 us fell inside the amplifier's start-up. Fix: the trim
  pins change 1.3 us into each window and the hold is read at 1.25 us, after the 1 us that the
  settling row allows.
- The first form of rst's anti-blooming drive, a B source summing the level and the pulse, stopped
  one transient of the trim bench ("timestep too small" at en's rising edge, ss_cold sample 15 at
  27 C and 1.8 V) in a whole run of ``make test``. The same deck with rst at a fixed level, or with
  the sum as a polynomial E source, runs through. Fix: the E source, which gives the same output
  within 0.01% on a sample that both forms run (tt sample 1).
- The memory bench stopped with "timestep too small" at 1.71 us at ss 85 C 1.71 V. The cause is the
  W 0.42 L 20 reference sink that set vcp: it lies in a bin of the kit (W 0.42 to 0.55, L 8 to 20)
  whose output conductance turns negative at ss, so it had no operating point of its own there.
  Fix: the memory's long nfets are W 0.6 to 1 at L 8 to 12, out of that bin.
- The signal memory's cascode sat in triode at the end of shs at ff_hot (2 to 7 mV across it at
  dark), because its fixed gate vcp was 1.0 V under vdd there. A fixed gate set to keep it saturated
  at dark left the storage device 0.2 V into triode at full scale and the memory 5% of full scale
  out. Fix: the cascode gate is driven by an amplifier that holds the storage drain one of its own
  Vsg under vdd; its current is a fourteenth of the held current, copied by a replica of the storage
  device, so the drain follows the storage device's Vsg with the current.
- With a fixed current in that amplifier, its devices' noise reached the storage drain and the read
  noise rose to 1.5 mV at 85 C. Fix: the replica current above, and a W 0.6 L 12 mirror into the
  amplifier (bench ``noise`` at fs 85 C 1.71 V in the sizing runs of this mend, extracted core:
  818 uV with W 1 L 4, 754 uV with W 0.6 L 12).
- iout was -2.9% of full scale off its window average 50 ns into rd (x2, full scale), because the
  read cascode's gate was switched onto vcn when rd rose. Fix: one output cascode serves shr and rd
  with its gate always biased by an amplifier from outdrain, and its drain is switched to cds or
  iout instead.
- Parking the signal cascode's gate at vdd in rd, which saves the spent signal current, kicked vcn
  through their wiring and left iout 0.12% of full scale off 0.2 us into rd at ff_hot. Fix: the gate
  is parked only while en is low. The output amplifier's 0.4 uA has its own reference (vcq),
  because vcp takes a 60 mV kick when the pedestal switch opens and needs 0.5 us to recover.
- The first whole CI run of the regulated memory (commit 1c103b5) failed three rows at ss_cold
  that the memory's own benches do not judge: ``mirror_startup`` 1.13 us (at most 1),
  ``review_lag`` 0.109% and ``review_glint_recovery`` 0.103% of full scale (at most 0.1).
  Three causes, each found by probing the extracted column at ss_cold:

  - The signal cascode's gate was parked at vdd in power-down, and on en's rising edge the
    amplifier pulled it down only with its sink, a fourteenth of the dark current, so the mirror
    started into an off cascode. Fix: the gate parks at vss; the amplifier then pulls it up from
    below, with the storage drain giving it a full overdrive (0.76 us).
  - After a full-scale line the signal memory's gate was 1.1 mV short of its dark value at the end
    of shs, because cds sits near 0.93 V where the gate switch's nfet half is nearly off, and its
    pfet half (W 0.42 L 1) left a 1.5 us time constant on the storage capacitors. Fix: W 1.26.
  - The output memory's gate settles with a time constant of 0.37 us at dark at ss_cold (its
    storage capacitance over its gm), so starting shr from the last line's full-scale value left
    0.5 mV after shr's 2.1 us. Fix: in shs the output storage is diode-wired at outcd to the
    pedestal current alone, so every shr starts from the dark state. The lag at ss_cold fell to
    0.040% and the glint recovery to 0.0015%. The memory's own error at ss_cold rose from 0.65 to
    0.67% of full scale, because every bright line now settles from dark within its shr.
  - The first drawing of these changes put the cascode's park device in the logic row, and
    sigcasgate, which moves through rd, ran 1.4 fF from the output memory's gate: iout at
    rd + 0.2 us rose to 0.080% of full scale off its window average at tt (0.023% before). Taking
    the three device changes back out of that extracted netlist left the figure where it was,
    which put the cause in the wiring. Fix: the park device shares the diffusion of the
    amplifier's sink in the analog row (0.025 to 0.032%).
- The memory bench's early-read figure divided the lowest gain's error by the x1 full scale at
  Vsd 120 mV, four times that setting's own, and so read 0.025 to 0.032% where the lowest gain is
  0.100 to 0.129% of its own full scale off (extracted core, at dark, iout at rd + 0.2 us). Fix: the
  bench runs a full-scale point at the lowest gain and scales each setting by its own. The row was
  then missed there and stood in ``signoff/pending`` (first recorded attempt).
- Second attempt on that row, at tt, lowest gain, dark: the bench's deck at that one point, run by
  hand on the extracted memory of 829a8a5 and on the memory's schematic, then bench
  ``cds_memory`` by ``signoff sim`` on the redraw. The extracted memory put iout 1.35 nA above its
  window average at rd + 0.2 us, falling by 1.6 nA through rd, while the schematic put it 0.04 nA
  off with no drift: the cause was in the wiring,
  not in the cascode's recovery from the open 0.1 us before rd. In rd, cds drifts down into its
  park (0.50 to 0.45 V at dark, where the park diode takes almost no current), and the park node
  follows it. Their spines and tracks ran beside those of outcd and iout: 6.8 fF parknode to
  outcd, 2.1 fF parknode to iout, 2.0 fF cds to iout and 0.9 fF cds to outcd, about 12 fF, which
  carried C dV/dt into iout. Fix: the layout orders the analog spines and tracks from the nets
  that move with cds in rd, through the signal memory's, to the output's, with two quiet
  references (vcn, vcq) between the output's and the held gates' tracks. parknode no longer
  couples above 0.5 fF to either, and cds to iout fell to 0.6 fF. The row reads 0.030, 0.027
  and 0.030% at tt, ss_cold and ff_hot (extracted core), and the memory's error is unchanged
  (0.542, 0.672 and 0.599%).

Column pair
-----------

- The pair's first netlist gave each column its own d_cosim instance of the trim logic. The second
  instance stopped every run ("This VVP simulation has already run and can not be reused"),
  because an Icarus library holds one simulation a process. Fix: rtl/trim_logic_pair.sv holds one
  trim_logic for each column, and the pair runs it in one d_cosim instance.
- Crosstalk through vref2 (bench ``pair_crosstalk``, first recorded attempt, schematic DAC and
  extracted core, CI runs of a0ce97b and f0d64e8): 0.0473, 0.0364 and 0.0582% of full scale at
  tt, ss_cold and ff_hot against 0.05%, always on the line where the other column takes ten times
  full-scale light. tt read 0.0513 and 0.0516% in earlier runs of the bench. Both pixels
  draw their current from vref2 through its 10 ohm source. In the glint line the other pixel
  carries about 2.7 uA more at shs than at shr, so vref2 sits 27 uV lower in shs only, and the
  victim's Vsd, and so its signal sample, falls by 0.037% while its reset sample does not. A copy
  with 1 mohm in place of the 10 ohm read 0.0033%, so the string's taps, the supplies and the bias
  pins add under 0.01%. Not fixed: the ways out are a lower impedance common to the columns' vref2
  (about 7 ohm for two columns at ff_hot) or a vref1 that follows the local vref2, and both are
  choices of the system's references.
- The DAC bench read its settling at mid gain. At highest gain the amplifier's input loads vref1t
  more and settling takes 0.991 us at ss_cold against 0.925 us. Fix: the bench runs at highest
  gain, and the pair's string bench does the same.
- The light source of the benches held its charge through 1 Tohm, so the light fell by 0.0125% a
  line. Benches that compare lines several lines apart read that as an error (0.0125% of full
  scale between the second and fourth lines of ``first_line``). Fix: 1e16 ohm.
- The first CI run with the pair (a0ce97b) took 1878 s against the 30 minutes that CI must keep:
  the pair's benches added about a third to the column's rows, although the trim's gain runs had
  been halved by reltol 1e-3. The gain's ten mismatch samples, whose row stood late in the file,
  started last and kept the cores busy to the end, and the planted faults' runs of the
  trim-through-logic bench came after the rows. Fix: the gain and trim-through-logic benches run
  at reltol 1e-3, which moved the gain ratio by 0.0001 and the gain-ratio error through the logic
  by 0.002% at tt, and the gain's mismatch row comes first.
