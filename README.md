# Eupax column front end

Eupax is the column front end of a linear push-broom image sensor for an Earth-observation
satellite, on SKY130 at 1.71 to 1.89 V and -20 to 85 C. Each column has a 3T current-mode gain
pixel whose low-Vt pfet transconductor (Mtr) works in triode. A two-stage Miller amplifier holds
its source-drain voltage Vsd, so the pixel's transconductance, and with it the column gain, is
proportional to Vsd (25 to 120 mV). A cascoded x1/x2 mirror copies the pixel current into a
switched-current CDS, which subtracts the reset current from the signal current and holds the
difference in a current memory for the ADC. A 5-bit resistor-string DAC moves Vsd by 1 mV a code,
so that columns are trimmed to one gain. Every bias conducts only in the 8 us readout window of each
125 us line.

```
                  vref2 1.55 V
                      |
 bench PD --pd--> [pixel] --col--> [mirror x1/x2] --cds--> [cds_memory] --> iout (ADC)
                   |    ^                ^ gsel_q             shs shr rd
              sense|    |gate            |
                   v    |            [trim_logic] <-- en, rst_n, gsel, trim[4:0]
                 [vsd_amp] <-- vref1t <-- [trim_dac] <-- vref1
                                              ^ tap_n[31:0]
```

| Block | File | Contents |
|---|---|---|
| pixel | cells/pixel.spice | Mrst nfet, Mtr pfet_01v8_lvt in triode, Msel lvt select and regulated cascode |
| vsd_amp | cells/vsd_amp.spice | two-stage Miller op-amp, power-down, 1 uA keep-alive into sense |
| mirror | cells/mirror.spice | self-biased cascode nfet mirror, second output gated by gsel |
| cds_memory | cells/cds_memory.spice | cascoded signal and output memories, pedestal in shr only, read cascode |
| trim_dac | cells/trim_dac.spice | 32-segment res_high_po string centred on vref1, active-low pfet taps |
| trim_logic | rtl/trim_logic.sv | trim and gsel registered on en's rising edge, reset to code 16 and x1 |
| column | cells/column.spice | the blocks wired with estimated wire loads; the logic runs in d_cosim |

## Results

Figures from `signoff run signoff/eupax.toml` in CI, at the three corners of the specification
(tt 1.8 V 27 C; ss 1.71 V -20 C, res and cap high; ff 1.89 V 85 C, res and cap low). All are from
the schematic, with junction areas and estimated wire loads; nothing is drawn or extracted yet, and
the real-number model does not exist yet.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Function, worst line's transfer error | at most 5% | 0.42% | 0.57% | 0.23% | column |
| Gain ratio, highest to lowest | at least 8 | 9.19 | 9.35 | 9.49 | gain |
| Nonlinearity at mid gain | at most 2.5% FS | 2.11% | 2.43% | 2.16% | linearity |
| Gain after trim, worst of 20 samples | at most 2% | 0.65% | 0.73% | 0.73% | trim |
| Same, worst sample from its corner's mean | at most 2% | 0.66% | 0.70% | 0.68% | trim (spread) |
| Read noise at pd, highest gain (.noise estimate) | at most 800 uV rms | 743 | 533 | **999** | noise |
| Vsd loop phase margin | at least 55 deg | 82.9 | 90.3 | 74.9 | loop |
| Vsd within 1% after enable | at most 1.5 us | 0.75 | 0.60 | 0.85 | settle |
| Average power | at most 5 uW | 3.65 | | | power |
| Mirror start-up after power-down | at most 1 us | 0.49 | 0.34 | 0.64 | startup |
| Phase margin, dark, lowest gain, code 0 (own row) | at least 55 deg | 82.4 | 86.9 | 77.9 | loop |
| Vsd settling, same point (own row) | at most 1.5 us | 0.69 | 0.43 | 0.75 | settle |
| Model against transistors | at most 3% | not built | | | |

Read noise misses its limit at ff_hot, and the stretch goal of 400 uV at tt is missed. At x2 and
full scale the loop term (the amplifier's noise multiplied by (Vsg - Vtp - Vsd)/Vsd, about 10 hot)
and the white noise of the mirror and keep-alive dominate; at tt the terms are Mtr 173 uV, loop
510 uV, mirror and keep-alive 399 uV, memories with kT/C 209 uV and the read phase 243 uV. Everything
not met or not built stands in `signoff/pending` with its reason. The design-review cases and the
runs that cover them are in `doc/design_review.rst`; design failures met on the way are in
`doc/failures.rst`. `doc/transfer.png` shows the transfer and its INL at mid gain (tt, schematic).

CPU time on one core: one single-line transient of the analog column takes about 2 s, a gain
measurement of the trim search (model load and two single-line transients) 4.5 s, and the
three-line column bench with its logic 30 s. One trim sample takes five or six gain measurements.
A whole CI run from a clean clone took 403 s of wall time on 8 cores and 47 minutes of CPU, of which
`signoff run` took 396 s.

## Using it

The project needs `signoff`, the sign-off command installed on these machines, with ngspice 45
(d_cosim and Icarus Verilog), and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

Run the whole column at typical and print its figures:

    make column

Run the tests, as CI does (Python packages, the pytest suite, then `signoff run` on every
configuration in `signoff/`, the spread of the trimmed samples, and the pending list):

    make test

`make BENCH` runs one bench at one corner (`CORNER=ss_cold make loop`), `make tables` rebuilds the
gm/ID tables in `sizing/tables/` from ngspice sweeps, and `make pixel-regular` repeats the recorded
run of the regular-Vt transconductor. Benches are plain ngspice decks in `benches/`; the
measurements they hand to Python are in `eupax/`, with their tests in `tests/`.
