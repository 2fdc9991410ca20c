Design review
=============

The plan of the column was examined before design work, from the specification and the plan
alone. Each finding below gives the failing case that was worked through, its severity, the fix
taken into the architecture, and the bench or run that covers it. A second pass over the plan added
four cases (R1 to R4), entered where they held. The first cut was then examined from its netlists,
waveforms and benches, with its benches run once at five crossings (19 to 24), and the changes that
followed were examined again from the specification and the changed plan alone (25 to 29).

Bench names refer to ``signoff/parts/benches.toml``; the project's own rows on them start with
``review_`` (``signoff/eupax.toml`` and ``signoff/schematic.toml``) or ``crossing_``
(``signoff/crossings.toml``). Results are from the schematic at tt, ss_cold and ff_hot unless a
row says otherwise; figures on the extracted blocks are in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 24 20 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - A regular ``pfet_01v8`` as Mtr sits below threshold at reset (Vsg 0.90 V), so dark current,
       linearity, gain ratio and the dark loop all fail
     - serious
     - Mtr is ``pfet_01v8_lvt``
     - bench ``pixel`` (row ``review_mtr_triode``); ``make pixel-regular`` for the failing device
     - triode margin at reset 97 mV at ss_cold, Vsd 136 mV; the regular device is recorded in the
       failure notes (10.8 to -100 mV, 2 nA at reset)
   * - 2
     - With a regular pfet stage-1 load the input pair of the amplifier leaves saturation at
       ss_cold and at fs 85 C, 1.71 V
     - serious
     - lvt stage-1 load and stage-2 device
     - bench ``amp_op`` (rows ``review_amp_headroom``, ``review_amp_headroom_high``)
     - at least 106 mV over Vdsat over the three corners; fs 85 C 1.71 V run once by hand outside
       CI (74 mV, keep-alive device)
   * - 3
     - A regular Msel needs its gate at 0.14 to 0.19 V at full scale, x2, code 31, where the
       stage-2 sink leaves saturation
     - serious
     - lvt Msel, W 8 um, gate kept at or above 0.3 V
     - bench ``amp_op`` (row ``review_msel_gate``), pd pulled to 0 V
     - 0.66 V at ss_cold
   * - 4
     - A regular pfet signal memory puts the CDS node at 0.38 to 0.48 V during shs at ss_cold,
       below what the mirror's cascodes need
     - serious
     - long-L lvt signal memory
     - bench ``cds_memory`` (prints the CDS node at the end of shs)
     - 0.75 V at x2, full scale, ss_cold, against a mirror compliance of about 0.5 V
   * - 5
     - Plain memories see the CDS node move by about 1 V between phases and give 3 to 11% gain
       error
     - serious
     - both memories cascoded, read through a cascode
     - bench ``cds_memory`` at dark, mid and full, x1 and x2 (row ``review_memory_error``)
     - 0.48, 0.74 and 0.49% of full scale (tt, ss_cold, ff_hot), about 0.42% of it from the
       mirror's output conductance
   * - 6
     - Everything starves at dark and lowest gain: phase margin near 26 degrees, slow mirror and
       memory
     - serious
     - en-gated keep-alive current of about 1 uA into the sense node
     - benches ``loop``, ``settle`` (Vsd 25 and 120 mV, dark and full scale, and dark at lowest gain
       and code 0: rows ``review_loop_starved``, ``review_settle_starved``) and ``startup`` (dark,
       lowest gain, code 0, after a 117 us power-down)
     - at code 0, dark: phase margin 88.4, 92.0 and 81.7 degrees and settling 0.81, 0.79 and 0.80 us
       (tt, ss_cold, ff_hot); start-up 0.62, 0.73 and 0.70 us (CI run, drawn blocks extracted); at
       the six crossings on the schematic at least 85.1 degrees, at most 0.94 and 0.75 us
   * - 7
     - The settling budget left out the slew from the parked level
     - serious
     - slew plus five time constants budgeted; amplifier at about 8 uA, slew 2.4 V/us
     - bench ``settle`` from the real power-down state
     - row ``vsd_settling``
   * - 8
     - CDS weighting of 4 sin^2 assumes equal transfers, but Mtr's gds differs between the samples
       at full scale, so low-frequency loop noise survives
     - serious
     - .noise at both operating points, each source weighted as S_s + S_r - 2 sqrt(S_s S_r)
       cos(2 pi f T)
     - ``tests/test_cds_noise.py`` (equal transfers, no reset transfer, 1/f source with a known
       integral); bench ``noise`` at dark and full scale
     - tests pass; row ``read_noise``
   * - 9
     - A pedestal flowing during shs makes the signal memory sink current at lowest gain and dark
     - serious
     - the pedestal is switched in by shr only
     - bench ``cds_memory`` (row ``review_signal_memory_dark``)
     - 1.58 uA in the signal memory at tt
   * - 10
     - The function figure has no meaning at dark, and the pedestal's error was not separated
     - serious
     - each bright line's change from the dark line, against k times its change in (Isig - Irst)
     - ``tests/test_transfer.py``, ``tests/test_post.py`` (known pedestal and gain, lines in both
       orders, a missing line fails)
     - tests pass
   * - 11
     - A bare decoder gives unknown outputs and no clocked path, and a change of gsel between shs
       and shr gives an error near 43% of full scale
     - serious
     - trim and gsel registered on en's rising edge, asynchronous reset to code 16 and x1
     - bench ``column_trim`` (line 6 changes trim and gsel between shs and shr; row
       ``review_gain_through_logic``); bench ``trim_dac`` (rows ``review_register_hold``,
       ``review_register_reset``); bench ``logic`` (rows ``logic_bench`` and ``logic_reset``,
       the reset test with en, gsel and trim unknown); bench ``flow`` (the stock OpenROAD flow with
       en as the clock, slow and fast Liberty, 5% derate)
     - line 6 reads as code 16, x1 (gain within 0.01% of line 2) and line 7 as code 31, x2
       (within 1.1% of k Vsd) at every corner; no failure and no unknown output in Icarus; setup
       and hold slack positive, no route violation
   * - 12
     - Single-device sampling switches fail at the ends of the CDS node's range
     - minor
     - transmission gates with local clock inverters
     - bench ``cds_memory`` at ss_cold and ff_hot
     - row ``review_memory_error``
   * - 13
     - en's edges pull the floating pd through Mtr's channel
     - minor
     - the shutter reset is released while the loop runs, so the fall and rise of en cancel
     - bench ``column`` (three whole lines)
     - the pull measured at 120 mV is 28 to 30 mV (bench ``settle``), a little above the 21 to 24 mV
       of the plan. The model takes pd at the sampling edges, so the residual enters it as the
       column's dark line shows it: pd 18.9 mV below vrst at the end of shs at tt and 14.5 mV at
       ss_cold (mid gain, bench ``model``); at ff_hot the diode's leakage adds to it (104 mV)
   * - 14
     - Diode leakage at 85 C moves pd by up to 50 mV over a line
     - minor
     - benches read pd at the sampling edges
     - benches ``column``, ``gain``, ``linearity`` and ``column_trim`` print pd at both edges
     - done
   * - 15
     - A column trimmed at mid gain carries its error to the other settings
     - minor
     - the datasheet reports the gain error at each setting after a mid-gain trim, from the model
     - ``make model-records``: 300 columns a corner trimmed on the model (the Model records note)
     - after a mid-gain trim the lowest setting's gain has a sigma of 1.3 to 1.8% over the corners
       and the highest 0.3 to 0.4%; both are in the datasheet
   * - 16
     - Budget arithmetic of the plan
     - minor
     - budgets rederived; the search uses the step of the model
     - bench ``trim``: the code is searched on the model, whose DAC step is fitted from the DAC's
       own taps (1.00 mV a code at tt, 1.11 at ss_cold and 0.89 at ff_hot), and confirmed on
       transistors
     - row ``trimmed_gain``
   * - 17
     - 360 transistor transients in the trim row fit CI only at 15 s or less each
     - minor
     - the trim row runs as 60 separate sample runs; the time per transient is recorded
     - the README's run time
     - the code is searched on the model and confirmed on transistors: 244 gain transients in the
       CI run of 03eac97 (2.75, 4.65 and 4.8 a sample), against 327 when searched on transistors
   * - 18
     - The output load and the keep-alive were missing from the power count
     - minor
     - counted; the power bench integrates every supply, reference and the ADC load
     - bench ``power``
     - row ``power``
   * - R1
     - A one-hot active-high decoder on pfet tap switches closes 31 taps: the column barely
       responds to trim, and every row could still pass
     - serious
     - tap selects active low in both the logic and the DAC
     - bench ``column_trim``: the whole column with its logic at codes 0 and 31 and at x2 (rows
       ``review_trim_through_logic``, ``review_gain_through_logic``); ``tests/test_post.py`` plants a
       reversed polarity
     - Vsd steps within 0.06 mV of 1 mV a code at tt; 1.7 and 1.9 mV off at code 0 at ss_cold and
       ff_hot, where the string's step is 1.11 and 0.89 mV (the resistor corner); gains within 1.1%
   * - R2
     - The trimmed-gain row judges samples against the mismatch-free column, which may differ from
       the run's mean by a bias common to all samples
     - serious
     - the mean of the printed sample gains is taken at each corner, and CI fails if a sample is
       more than 2% from it
     - ``eupax/trim_spread.py`` after ``signoff run`` (``make signoff``); ``tests/test_trim_spread.py``
       holds the case of the review (19 samples at -1.0%, one at +1.9%)
     - worst sample 0.66, 0.70 and 0.68% from its corner's mean (tt, ss_cold, ff_hot)
   * - R3
     - The read-noise estimate left out the output memory's live noise during rd
     - serious
     - a .noise at the rd operating point, output memory driving the ADC load, integrated to 10 MHz
       and added in RSS
     - bench ``noise`` (printed as the read-phase term)
     - included in ``noise.read_noise_uv``
   * - R4
     - Vsd settling was budgeted at dark, but the longest slew is at full-scale light
     - serious
     - settling run at dark and at full scale, for both Vsd values; the worst is reported
     - bench ``settle``
     - worst point printed; row ``vsd_settling``
   * - 19
     - The line benches measured their first line from the power-up operating point, where the
       memories, pd and the loop sit where no later line leaves them; nonlinearity read 2.43%
       instead of 2.57% at ss_cold
     - serious
     - every multi-line bench and the trim search run an unmeasured line first; currents at the
       sampling edges are averaged; the first lines after power-up are measured apart
     - benches ``column``, ``gain``, ``linearity``, ``column_trim``, ``power``, ``cds_memory``,
       ``first_line`` (row ``review_second_line``)
     - the first line reads 21% of full scale low at lowest gain, code 0, and 4.5% at highest gain
       (tt, schematic); the second is within 0.043% at every corner with the drawn blocks extracted,
       so one line is discarded
   * - 20
     - The long-channel transconductor alone gives 2.6% nonlinearity at ss_cold
     - serious
     - Mtr W 0.5 L 0.5; the loop's noise was reworked with it (finding 21)
     - benches ``pixel`` (rows ``review_pixel_inl``, ``crossing_pixel_inl``) and ``linearity``
       (rows ``nonlinearity``, ``crossing_nonlinearity``)
     - Mtr alone 0.9 to 1.1% at the corners, 1.9% at fs -20 C; the column 0.4 to 0.7%, 1.8% at
       fs -20 C
   * - 21
     - Read noise missed 800 uV rms at every hot case (999 uV at ff_hot)
     - serious
     - input pair at twice the current, short and wide; bias lines sampled at shs; memories split
       in halves, the second used at x2; lvt output storage
     - bench ``noise`` (rows ``read_noise``, ``crossing_read_noise``)
     - at most 703 uV rms over the crossings (schematic); the corners, extracted, and the
       contributions are in the datasheet
   * - 22
     - Amplifier headroom of 48 mV at sf -20 C 1.71 V against the project's 50 mV
     - minor
     - input pair at L 0.5, for its higher threshold
     - bench ``amp_op`` (row ``crossing_amp_headroom`` at sf_cold, fs_hot_lowv and ff_hot_lowv)
     - 60, 62 and 66 mV
   * - 23
     - High passives at ff 85 C 1.89 V slowed the loop (settling 1.12 us) and the mirror start-up
       (0.85 us)
     - minor
     - the Miller capacitor sized for the loop's bandwidth at that crossing; the bias lines at L 4
     - benches ``settle`` and ``startup`` (rows ``crossing_vsd_settling``,
       ``crossing_settle_starved``, ``crossing_mirror_startup``)
     - 0.86 us settling and 0.75 us start-up there
   * - 24
     - A probe current alternated from step to step under trapezoidal integration, and the column
       bench read currents at a point
     - minor
     - currents averaged over the last 0.2 us of each phase; gear integration in the start-up bench
     - benches ``column``, ``startup``
     - done
   * - 25
     - The amplifier's hold latch is bistable in a DC bench with shs low, and the hold state has no
       bias, so a .noise or .ac run could pick either
     - serious
     - the DC benches hold the sampled lines to their diodes through 1 Gohm and the noise bench holds
       the latch set; the noise bench fails if the held line is off its diode
     - bench ``noise``
     - in place
   * - 26
     - The lvt transconductor's own curvature is worst at fs -20 C, which the crossings did not
       include
     - serious
     - fs -20 C 1.71 V added to the crossings
     - rows ``crossing_pixel_inl`` and ``crossing_nonlinearity``
     - 1.88% for Mtr alone, 1.75% for the column
   * - 27
     - The first x2 line after x1 lines starts the memories' second halves from their park
     - minor
     - none needed at mid-scale light; the first line after a change of gsel is measured apart
     - bench ``first_line`` (the run that switches gsel)
     - the first x2 line reads within 0.01% of a settled line at mid-scale light (tt); dark was not
       run
   * - 28
     - The parked second half's switch leaks into the CDS node at x1 at 85 C
     - minor
     - none: the switch's pfet half is L 1, not L 0.15 as assumed
     - bench ``cds_memory`` at fs 85 C 1.89 V with and without the second half's switches
     - 0.015% of gain and 1.4 nA of offset at x1
   * - 29
     - With en held high across lines the bias lines are never sampled again and droop by
       32 mV/ms at 85 C
     - minor
     - none: en falls in every line of the line timing; the datasheet states it as a requirement
     - none
     - open as a requirement on the timing

