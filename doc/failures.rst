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
  simulation (``[spice]`` in ``signoff/eupax.toml``); gear integration alone did not clear every case.
- The co-simulated logic does not survive ``reset`` between transients in one ngspice run: after the
  second ``tran`` two tap selects read low at once. Benches with the logic run all their lines in one
  transient, and the trim search, which needs many runs, holds the logic's outputs at the code's
  levels on the analog column (its polarity is covered by the ``column_trim`` bench with the logic).
- The dark line of a gain check at x1 against bright lines at x2 reads 3.9% high, because the dark
  line's own small signal (pd 18 mV below vrst after en's edge) is scaled by the other k. The
  ``column_trim`` measure takes the pedestal from the dark and reference lines, which share a setting.
