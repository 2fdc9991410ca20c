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

| Block | File | Contents | Drawn |
|---|---|---|---|
| pixel | cells/pixel.spice | Mrst nfet; Mtr pfet_01v8_lvt W 0.5 L 0.5 in triode; Msel lvt W 8 L 0.5 | 5.24 x 3.71 um, 19 um2 |
| vsd_amp | cells/vsd_amp.spice | two-stage Miller amplifier (2.2 pF MIM, nulling res_high_po), bias lines sampled at shs and held, 1 uA keep-alive into sense, power-down | 52.8 x 55.0 um, 2903 um2 |
| mirror | cells/mirror.spice | self-biased cascode nfet mirror, second output gated by gsel | 71.6 x 11.5 um, 823 um2 |
| cds_memory | cells/cds_memory.spice | signal (pfet lvt) and output (nfet lvt) memories in two halves each, the second used at x2; cascodes, pedestal in shr only, read cascode, park clamp | 102.3 x 93.2 um, 9537 um2 |
| trim_dac | cells/trim_dac.spice | 32-segment res_high_po string centred on vref1, active-low pfet taps | schematic |
| trim_logic | rtl/trim_logic.sv | trim and gsel registered on en's rising edge, reset to code 16 and x1 | RTL |
| column | cells/column.spice | the blocks wired with estimated loads on the undrawn wiring between them; the logic runs in d_cosim | not drawn |

## Layout

`layout/draw.py` (gdstk) draws the pixel, the amplifier, the mirror and the memory into `build/gds/`
(`make layout`); no GDS or extraction output is committed. The amplifier's input pair and its loads
are common-centroid with dummies, the mirror's x1 and x2 devices interdigitated with dummies, and
the memories' storage devices A B B A with dummies beside their MIM arrays. The memory's held gates
are shielded from each other by supply wires, and its output and signal capacitor groups by a vss
strip on met4 (see the Design failures notes). Each block has a configuration of its own,
`signoff/BLOCK.toml`: DRC (KLayout and Magic), LVS (Magic and netgen), capacitance-only extraction,
and one row on the block alone, simulated on its extracted netlist. Pictures: `doc/layout_*.png`
(made by `doc/layouts.py` from the GDS, `make plots`). The DAC stays schematic, as the specification
asks, and the wiring between blocks is not drawn: `cells/column.spice` loads it with estimates for
the blocks stacked as drawn.

| Block row (extracted, CI run) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pixel: Mtr alone, INL at Vsd 72 mV | at most 2% FS | 0.95 | 0.912 | 1.13 |
| mirror: x1 and x2 ratio error | at most 1% | 0.203 | 0.156 | 0.248 |
| vsd_amp: loop phase margin, amplifier alone | at least 55 deg | 88.4 | 93.9 | 77.8 |
| cds_memory: CDS transfer error, memory alone | at most 1% FS | 0.189 | 0.338 | 0.241 |

## Results

Figures from the CI run of da12d94 on a clean clone (`make test`), at the three corners of the
specification (tt 1.8 V 27 C; ss 1.71 V -20 C, res and cap high; ff 1.89 V 85 C, res and cap low).
In `signoff/eupax.toml` the pixel, amplifier, mirror and memory are simulated as extracted from
their layout, and the DAC as schematic; signoff labels such a mixed run "schematic". The benches
`pixel` and `cds_memory` take their block alone (extracted). The real-number model does not exist
yet.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Function, worst line's transfer error | at most 5% | 0.627% | 0.798% | 0.702% | column |
| Gain ratio, highest to lowest | at least 8 | 9.47 | 9.44 | 9.42 | gain |
| Nonlinearity at mid gain | at most 2.5% FS | 0.731% | 0.591% | 0.388% | linearity |
| Gain after trim, worst of 20 samples | at most 2% | 0.671% | 1.01% | 0.666% | trim |
| Same, worst sample from its corner's mean | at most 2% | 0.698% | 0.922% | 0.685% | trim (spread) |
| Read noise at pd, highest gain (.noise estimate) | at most 800 uV rms | 598 | 528 | 705 | noise |
| Vsd loop phase margin | at least 55 deg | 88.5 | 93.2 | 77.1 | loop |
| Vsd within 1% after enable | at most 1.5 us | 0.744 | 1.05 | 0.746 | settle |
| Average power | at most 5 uW | 4.27 | | | power |
| Mirror start-up after power-down | at most 1 us | 0.624 | 0.725 | 0.696 | startup |
| Model against transistors | at most 3% | not built | | | |

Read noise is an estimate from .noise at the shs, shr and rd operating points, combined with the
CDS weighting, plus the memories' sampled kT/C; the stretch goal of 400 uV at tt is missed
(598 uV). Its terms at highest gain, full scale (uV rms at pd, same run):

| Term | tt | ss_cold | ff_hot |
|---|---|---|---|
| Mtr | 188 | 140 | 222 |
| Amplifier, DAC and references (loop) | 316 | 223 | 440 |
| Mirror, Msel and keep-alive | 308 | 301 | 336 |
| Memories, with their sampled kT/C | 241 | 226 | 255 |
| of which sampled kT/C | 158 | 148 | 170 |
| Read phase (output memory into the ADC) | 263 | 259 | 277 |
| Other | 16.6 | 16.7 | 15.9 |
| Total (worse of dark and full scale) | 598 | 528 | 705 |

The project's own rows (`review_` in `signoff/eupax.toml`, same run):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `review_trim_through_logic` | at most 5 mV | 0.0555 | 1.69 | 1.87 |
| `review_gain_through_logic` | at most 5 % | 1.01 | 3.06 | 0.929 |
| `review_loop_starved` | at least 55 deg | 88.4 | 92.0 | 81.7 |
| `review_settle_starved` | at most 1.5 us | 0.81 | 0.789 | 0.797 |
| `review_memory_error` | at most 1 % FS | 0.528 | 0.8 | 0.597 |
| `review_signal_memory_dark` | at least 1 uA | 1.58 | 1.57 | 1.59 |
| `review_dac_centre` | at most 0.1 mV | 2.52e-05 | 2.12e-05 | 7.42e-05 |
| `review_dac_settle` | at most 1.0 us | 0.24 | 0.252 | 0.23 |
| `review_register_hold` | at most 0.1 mV | 9.34e-09 | 1.4e-08 | 5.94e-09 |
| `review_register_reset` | at most 0.1 mV | 2.52e-05 | 2.12e-05 | 7.42e-05 |
| `review_pixel_inl` | at most 2.0 % FS | 0.95 | 0.912 | 1.13 |
| `review_lag` | at most 0.1 % FS | 0.0571 | 0.0829 | 0.0395 |
| `review_second_line` | at most 0.1 % FS | 0.0249 | 0.0429 | 0.00812 |

Rows on the schematic alone (`signoff/schematic.toml`, same CI run):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `review_mtr_triode` | at least 0 mV | 316 | 147 | 490 |
| `review_amp_headroom` | at least 50 mV | 299 | 230 | 204 |
| `review_amp_headroom_high` | at least 50 mV | 173 | 101 | 204 |
| `review_msel_gate` | at least 0.3 V | 0.833 | 0.673 | 1.01 |

The crossings of the specification's ranges (ss -20 C 1.71 V passives low, ff 85 C 1.71 V, fs 85 C
1.71 V, sf -20 C 1.71 V, fs -20 C 1.71 V, ff 85 C 1.89 V passives high) are run on the schematic:
their rows (`crossing_` in `signoff/crossings.toml`) in CI, and each block's shortest bench in the
table of `doc/crossings.rst` (`make crossings`, outside CI). Every case there is met; read noise is
at most 703 uV rms and the column's nonlinearity at most 1.75% FS (fs -20 C).

Mismatch: the trimmed gain takes 20 fixed-seed samples at each corner, and the gain ratio at code
16, untrimmed, ten samples at ff_hot, where it is lowest: 9.02 to 10.7 (row
`review_gain_ratio_mismatch`, at least 8).

Everything not met or not built stands in `signoff/pending` with its reason. The project's Design
review and Design failures notes (`doc/`) give the cases examined and the runs that cover them.
`make plots` runs the loop, settle, noise and linearity benches at tt with the four drawn blocks
extracted, and the linearity bench again at the lowest and highest settings (`--at`). From these
runs `doc/loop.png` shows the loop gain at the loop bench's five operating points,
`doc/settle.png` Vsd after enable at the same points, `doc/noise.png` the read-noise terms at
highest gain, dark and full scale, and `doc/transfer.png` the transfer and its INL at the three
settings. `doc/tables.py` prints the result tables of a finished `make test` run as
reStructuredText (`python3 doc/tables.py build/signoff --commit COMMIT`).

## Line timing

- Discard the first line after power-up: it reads 21% of full scale low at lowest gain, code 0, and
  4.5% low at highest gain (tt); the second line is within 0.043% of a settled line at every
  corner (row `review_second_line`).
- After a change of gsel the first line at the new setting read within 0.01% of a settled line at
  mid-scale light (tt, schematic); dark was not run.
- en must fall in every line. With en held high across lines the amplifier's bias lines are never
  sampled again, and they droop by about 32 mV/ms at 85 C.
- A dark line after a full-scale line reads at most 0.083% of full scale high (row `review_lag`).

## Run time

A whole CI run from a clean clone took 1396 s of wall time on 8 cores; the column's
configuration took 1204 s of it, most of it the 60 trim samples, each five or six gain
measurements of two single-line transients on the extracted column.

## Using it

The project needs `signoff`, the sign-off command installed on these machines, with ngspice 45
(d_cosim and Icarus Verilog), Magic, netgen and KLayout, and the SKY130 kit under `$PDK_ROOT`. Only
a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is
on the pending list.

Run the whole column at typical and print its figures:

    make column

Run the tests, as CI does (Python packages, the layout, the pytest suite, then `signoff run` on
every configuration in `signoff/`, the spread of the trimmed samples, and the pending list):

    make test

`make BENCH` runs one bench at one corner (`CORNER=ss_cold make loop`), `make layout` draws the
blocks, `make crossings` runs the crossings and writes their table, `make plots` redraws the PNGs,
`make tables` rebuilds the gm/ID tables in `sizing/tables/` from ngspice sweeps, and
`make pixel-regular` repeats the recorded run of the regular-Vt transconductor. Benches are plain
ngspice decks in `benches/`; the measurements they hand to Python are in `eupax/`, with their tests
in `tests/`.
