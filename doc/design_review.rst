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
       CI run of 03eac97 (2.75, 4.65 and 4.8 a sample), against 327 when searched on transistors;
       137 in the CI run of 913aaa6, where the mismatch-free column's runs are shared by the samples
       of a corner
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

Drawn column
------------

The landed column, with its four blocks drawn and extracted, was examined from its netlists,
layouts and methods and run where no bench goes: light far past full scale, settings and codes that
no bench uses, and four crossings that no configuration named. Its findings are numbered D25 to D41
below, in the order of that examination; D37, D38, D40 and D41 concern the column's floor plan and
are taken up when the column is drawn whole. Figures are from the extracted core unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 24 20 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - D25
     - A line at three times full scale stops the column's transient at tt ("timestep too small"),
       because the kit's photodiode model fails once pd passes -0.1 V, and Mrst with its gate at
       0 V clamps only at -0.23 to -0.41 V
     - serious
     - rst's low level is an anti-blooming level, the gate voltage of a replica of Mrst at 0.3 nA
       (0.21 to 0.44 V over the corners), so that Mrst spills the excess to vrst
     - bench ``glint`` at x2, code 31 (rows ``review_glint_output``, ``review_glint_recovery``,
       ``review_glint_floor``)
     - glint lines read 1.17 to 1.34 times full scale, the next dark line is within 0.076% of full
       scale, pd stays above -0.066 V; Mrst's leakage at pd 0.15 V rises to 5.6 pA at ff 85 C
   * - D26
     - The memory bench stops with "timestep too small" at 1.71 us at ss 85 C 1.71 V, a case no
       configuration named
     - serious
     - the cause is the W 0.42 L 20 reference sink, in a bin of the kit (W 0.42 to 0.55, L 8 to 20)
       whose output conductance turns negative at ss, so that it had no operating point of its own;
       the memory's long nfets are now W 0.6 to 1 at L 8 to 12; the case is a crossing
       (``ss_hot_lowv``) in ``signoff/crossings.toml`` and ``make crossings``
     - bench ``cds_memory`` at ``ss_hot_lowv`` (row ``crossing_memory_error``)
     - runs through: memory error 0.64% of full scale at ss 85 C 1.71 V, 0.70% at fs 85 C 1.71 V,
       the most of the crossings (``make crossings`` at 851efb0, schematic)
   * - D27
     - The trimmed-gain spread check passed with a corner missing or with equal samples
     - serious
     - ``eupax.trim_spread`` requires tt, ss_cold and ff_hot and fails where the untrimmed spread is
       under 0.5%; the specification's row stands in ``signoff/pending`` as one signoff cannot judge
     - unit cases of a missing corner and of equal samples, which fail; ``make signoff``
     - untrimmed spread 1.56, 1.68 and 1.46% (1 sigma) at tt, ss_cold and ff_hot; trimmed samples
       within 0.79% of their mean (CI run of 913aaa6)
   * - D28
     - No planted fault moved a figure of the model
     - serious
     - row ``review_model_dac_step`` on the model's fitted DAC step (-1.2 to -0.8 mV a code)
     - fault ``dac_string_half_current_model``, the halved string
     - the fault's run fits -0.50 mV a code at tt and fails the row
   * - D29
     - The noise bench referred to pd with k = 2 exactly and never checked its Vsd and holds
     - serious
     - the gain is measured at iout between the same operating points; the bench fails when Vsd is
       more than 1 mV off its setting or a hold error is above 0.05 mV
     - bench ``noise`` (rows ``read_noise``, ``crossing_read_noise``)
     - the measured gain is 1.0 to 1.5% below 2 dIpix/dpd at tt; read noise 604 uV at tt
   * - D30
     - The signal memory's cascode is in triode at the end of shs at ff_hot (2 to 7 mV across it
       at dark), because vcp sits 1.0 V under vdd there
     - serious
     - each cascode's gate is driven by an amplifier from its storage drain: the signal cascode's
       holds the drain one Vsg under vdd with a fourteenth of the held current, copied by a replica
       of the storage device; the output cascode's holds its drain one Vgs over vss. The signal
       cascode's gate parks at vss in power-down, so that the mirror starts into a cascode that is
       on, and the output storage is precharged to the pedestal current in shs, so that every shr
       starts from the dark state (the first CI run of the regulated memory missed
       ``mirror_startup``, ``review_lag`` and ``review_glint_recovery`` at ss_cold without them)
     - bench ``cds_memory``, which prints each cascode's Vds - Vdsat at the ends of shs, shr and rd
       (rows ``review_cascode_margin``, ``crossing_cascode_margin``)
     - at least 0.137, 0.120 and 0.159 V at tt, ss_cold and ff_hot (extracted core, CI run of
       913aaa6) and 0.118 V over the crossings, at fs_cold (``make crossings`` at 851efb0,
       schematic); ``mirror_startup`` 0.72, 0.77 and 0.89 us, ``review_lag`` at most 0.041%
   * - D31
     - iout is late at the start of rd (-2.9% of full scale at rd + 50 ns, x2), because the read
       cascode's gate is switched onto vcn
     - serious
     - one output cascode serves shr and rd with its gate always biased, and its drain is switched
       to cds or iout; the memory's layout keeps the park node and cds, which drift in rd, away
       from outcd and iout (they coupled 12 fF there); iout is valid from 6.2 us
     - bench ``cds_memory`` (row ``review_read_valid``), each setting against its own full scale
     - fixed: iout at rd + 0.2 us within 0.030, 0.027 and 0.030% of full scale of its window
       average at tt, ss_cold and ff_hot, worst at the lowest gain (extracted core, CI run of
       06d2035); before the layout fix 0.115, 0.100 and 0.129% there (extracted core, the
       corrected bench on b518867)
   * - D32
     - Read noise of 730 uV rms at ss 85 C 1.71 V, above the design's own 720 uV target
     - minor
     - the case is a crossing (``ss_hot_lowv``) with the read-noise row
     - row ``crossing_read_noise``; ``make crossings``
     - 731 uV rms at ss 85 C 1.71 V and 762 uV at fs 85 C 1.71 V, the most of the crossings
       (``make crossings`` at 851efb0, schematic); the 720 uV target is missed at both, the 800 uV
       limit met
   * - D33
     - The trim search took the model's mirror coefficients from tt at every corner
     - minor
     - the mirror is fitted at the search conditions too
     - ``eupax.trim``; row ``trimmed_gain``
     - in place
   * - D34
     - The first x2 line after a change from x1, at dark, reads -0.86% of full scale at ss_cold
     - minor
     - one line is discarded after a change of gsel, as after power-up
     - bench ``first_line`` with a dark run (row ``review_switch_second_line``)
     - first x2 line at dark -1.5% at ss_cold (schematic); the second within 0.062% at every corner
   * - D35
     - The mirror's x2 gate switch has a regular pfet half, barely on at ss_cold
     - minor
     - lvt pfet half, W 0.84 L 0.5
     - bench ``mirror_step`` (row ``review_mirror_x2_settle``); ``signoff/mirror.toml``
     - x2 output within 0.1% in 0.31 us at ss_cold, against 1.07 us before
   * - D36
     - The DAC bench's load was not the amplifier that the DAC drives
     - minor
     - vref1t is loaded by the amplifier itself, closing its loop through a dark pixel
     - bench ``trim_dac`` (row ``review_dac_settle``)
     - 0.65, 0.93 and 0.46 us at tt, ss_cold and ff_hot, against 1 us
   * - D39
     - The sign-off's extraction counts each MIM's plates twice (Cc 4.4% high, storage capacitors
       4 to 5% high); nbiash couples to the compensation zero's plate
     - minor
     - a pending row whose reason starts with 'tool:'; ``make mim-plates`` reruns the loop,
       settling and memory rows with the plate term removed; nbiash shielded under the capacitor
     - ``doc/mim_plates.rst``; ``signoff/vsd_amp.toml``
     - every loop, settling and memory row holds with the plate term removed (phase margin 0.4 to
       0.7 deg lower, 75.5 deg at ff_hot); nbiash to the zero plate 7.45 to 2.23 fF
