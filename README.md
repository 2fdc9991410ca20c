# Eupax column front end

Eupax is the column front end of a linear push-broom image sensor for an Earth-observation
satellite, on SKY130 at 1.71 to 1.89 V and -20 to 85 C. Each column has a 3T current-mode gain
pixel whose low-Vt pfet transconductor (Mtr) works in triode. A two-stage Miller amplifier holds
its source-drain voltage Vsd, so the pixel's transconductance, and with it the column gain, is
proportional to Vsd (25 to 120 mV). A cascoded x1/x2 mirror copies the pixel current into a
switched-current CDS, which subtracts the reset current from the signal current and holds the
difference in a current memory for the ADC. A 5-bit resistor-string DAC moves Vsd by about 1 mV a
code at tt, following the res_high_po corner (1.11 mV at ss_cold and 0.89 mV at ff_hot, the step
that bench model fits to the DAC's schematic in the CI run of f0d64e8), so that columns are trimmed
to one gain. Every bias conducts only in the 8 us readout window of each 125 us line.

```
                  vref2 1.55 V
                      |
 bench PD --pd--> [pixel] --col--> [mirror x1/x2] --cds--> [cds_memory] --> iout (ADC)
                   |    ^                ^ gsel_q             shs shr rd
              sense|    |gate            |
                   v    |            [trim_logic] <-- en, rst_n, gsel, trim[4:0]
                 [vsd_amp] <-- vref1t <-- [trim_taps] <-- [trim_string] <-- vref1
                                              ^ tap_n[31:0]
```

| Block | File | Contents | Drawn |
|---|---|---|---|
| pixel | cells/pixel.spice | Mrst nfet; Mtr pfet_01v8_lvt W 0.5 L 0.5 in triode; Msel lvt W 8 L 0.5 | 5.24 x 3.71 um, 19 um2 |
| vsd_amp | cells/vsd_amp.spice | two-stage Miller amplifier (2.2 pF MIM, nulling res_high_po), bias lines sampled at shs and held, 1 uA keep-alive into sense, power-down | 52.8 x 55.0 um, 2903 um2 |
| mirror | cells/mirror.spice | self-biased cascode nfet mirror, second output gated by gsel through a transmission gate with an lvt pfet half | 72.0 x 11.5 um, 828 um2 |
| cds_memory | cells/cds_memory.spice | signal (pfet lvt) and output (nfet lvt) memories in two halves each, the second used at x2; cascodes with gates regulated from the storage drains, pedestal in shr and into the output memory alone in shs, the output cascode's drain switched to cds or iout, park clamp | 115.8 x 102.1 um, 11820 um2 |
| trim_string | cells/trim_string.spice | 32-segment res_high_po string centred on vref1, with its source and sink, shared by the columns it trims | schematic |
| trim_taps | cells/trim_taps.spice | a column's 32 active-low pfet taps onto its vref1t (cells/trim_dac.spice joins one set to a string) | schematic |
| trim_logic | rtl/trim_logic.sv | trim and gsel registered on en's rising edge, reset to code 16 and x1 | sky130hd cells by the stock OpenROAD flow (`flow/`), 867 um2 of cells |
| column | cells/column.spice | the blocks wired with estimated loads on the undrawn wiring between them; the logic runs in d_cosim | not drawn |
| column pair | cells/column_pair.spice | two columns, each with its own logic, code, gsel and taps, on one string | not drawn |
| model | model/column.sv | real-number model of the column for Icarus Verilog, coefficients fitted to block runs at each corner | |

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
| vsd_amp: loop phase margin, amplifier alone | at least 55 deg | 87.6 | 93.0 | 76.9 |
| cds_memory: CDS transfer error, memory alone | at most 1% FS | 0.199 | 0.220 | 0.314 |

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the design, its ports and timing, every
row at every corner, the crossings, power, area, trim, noise and the model's records. The figures
below are from the CI run of f0d64e8 on a clean clone (`.ci/run`, 1494 s of wall time on 8 free
cores), at the three corners of the specification (tt 1.8 V 27 C;
ss 1.71 V -20 C, res and cap high; ff 1.89 V 85 C, res and cap low). In `signoff/eupax.toml` the pixel, amplifier, mirror and
memory are simulated as extracted from their layout and the DAC as schematic (signoff labels such
a mixed run "schematic").

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Function, worst line's transfer error | at most 5% | 0.563% | 0.641% | 0.619% | column |
| Gain ratio, highest to lowest | at least 8 | 9.49 | 9.47 | 9.45 | gain |
| Nonlinearity at mid gain | at most 2.5% FS | 0.733% | 0.624% | 0.433% | linearity |
| Gain after trim, worst of 20 samples | at most 2% | 0.649% | 0.618% | 0.767% | trim |
| Same, worst sample from its corner's mean | at most 2% | 0.667% | 0.652% | 0.788% | trim (spread) |
| Read noise at pd, highest gain (.noise estimate) | at most 800 uV rms | 604 | 542 | 727 | noise |
| Vsd loop phase margin | at least 55 deg | 87.6 | 92.5 | 76.2 | loop |
| Vsd within 1% after enable | at most 1.5 us | 0.742 | 1.05 | 0.746 | settle |
| Average power | at most 5 uW | 4.94 | | | power |
| Mirror start-up after power-down | at most 1 us | 0.719 | 0.771 | 0.894 | startup |
| Model's CDS signal against the column's, mid-scale, mid gain | at most 3% | 0.329% | 0.225% | 0.448% | model |
| Memory cascodes inside saturation (project row) | at least 0.1 V | 0.137 | 0.120 | 0.159 | cds_memory |
| iout at rd + 0.2 us against its window, worst setting (project row) | at most 0.1% FS | 0.0296 | 0.0268 | 0.0297 | cds_memory |
| Glint lines (3x, 10x full scale) over the full-scale output | at least 1 | see datasheet | | | glint |
| Logic bench failures, reset test unknown outputs (Icarus) | 0 | 0, 0 | | | logic |
| Setup and hold slack, worst of slow and fast, 5% derate | at least 0 ns | 96.9, 0.497 | | | flow |
| Route violations | 0 | 0 | | | flow |

At 85 C the photodiode's dark current adds to the benches' light, so pd falls below 0.15 V in a
full-scale line at ff_hot, and the ff_hot figures are taken over that wider swing.

The column pair (two columns on one DAC string, `cells/column_pair.spice`) has rows of its own;
the locked rows stay on the single column:

| Pair row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Each column's transfer error, the worse | at most 5% | 0.561% | 0.624% | 0.598% | pair_function |
| Crosstalk from the other column's code, gsel and glint (missed) | at most 0.05% FS | 0.0473 | 0.0364 | **0.0582** | pair_crosstalk |
| Shared string settling, both amplifiers on it, highest gain | at most 1 us | 0.707 | 0.993 | 0.536 | pair_string |
| Power per column | at most 5 uW | 4.80 | | | pair_power |
| 10 trimmed pairs, worse column against the mismatch-free one | at most 2% | 0.680% | | | trim_pair |
| Same, every column from the run's mean | at most 2% | 0.690% | | | trim_pair (spread) |

`make trim-pair` runs the pairs' trim at all three corners (0.85% worst, the Trim of column pairs
note), and `make crossings` runs the pair's string bench at the seven crossings, every case met.

Every configuration in `signoff/` but the column's ended SIGNOFF PASS in that run; the column's
ended SIGNOFF OPEN on its one pending row, the pair's crosstalk. It is missed at ff_hot and has no
margin at tt: both pixels draw from vref2 through its one 10 ohm source, so a glint line in one
column moves the other column's Vsd in shs only. Its fix is a choice of the system's references
(a vref2 impedance common to the columns under about 7 ohm, or a vref1 that follows the local
vref2), and is not built; this is its first recorded attempt. The stretch goal of 400 uV rms read
noise at tt is missed (604 uV) and is printed. Average power is within 1.1% of its limit.

## Release

No release is cut. v1.0.0 needs `signoff run signoff/eupax.toml --release` to end SIGNOFF PASS
on a clean clone, and `signoff/pending` to hold nothing but the stretch row and rows whose reason
starts with 'tool:'. It still holds the pair's crosstalk row, missed, and four faults of the design
review that the redraw on one column frame takes up (37, 38, 40 and 41). The three 'tool:' rows
(the trimmed spreads of the single column and of the pairs, and the doubled MIM plates) stand at a
release with their own checks, which CI runs and prints; signoff's release bars cannot judge them.
`signoff run signoff/eupax.toml --release` was last run on the clone of 77c288a and ended
`SIGNOFF PASS eupax` (1003 s); it has not been rerun since, and with the crosstalk row open it
would not pass now.

Five planted faults are caught in CI, each a patch in `tests/cases/faults/` that signoff applies
to a copy:

| Fault | Caught by |
|---|---|
| The Miller nulling resistor returned to vss | crossing row of Vsd settling (`signoff/crossings.toml`) |
| A missing via on the pixel's col pin | LVS of the pixel (`signoff/pixel.toml`) |
| The DAC string with half its current, so the model's DAC step halves | row `review_trim_through_logic` |
| The same patch | row `review_model_dac_step`, the model's fitted DAC step |
| The trim register clocked on en's falling edge | row `logic_bench` |

## Run time

The CI run of f0d64e8 on a clean clone took 1494 s of wall time on 8 cores with nothing else
running, within the 30 minutes that CI must keep: 1333 s for the rows of the column's
configuration, the pair's among them, and 148 s for its planted faults, while the block
configurations and the crossings ran beside the column's. The first run with the pair (a0ce97b)
took 1878 s. Running the trim's, the gain's and the trim-through-logic bench's transients at
reltol 1e-3 (their figures moved by at most 0.002%) and starting the gain's ten mismatch samples
first gave 1494 s. Before the pair, the CI run of 06d2035 took 1653 s.

Earlier steps: the CI run of cc978db took 2261 s. Sharing the trim's mismatch-free reference runs
among the samples of a corner and running the configurations side by side in `make signoff` gave
1955 s (1c103b5); running the model's seven memory transients side by side gave 1865 s (83914eb);
stepping the memory block bench, the model's memory runs and the DAC bench at most 100 ns, 100 ns
and 20 ns, which left their figures within 0.002% of full scale, five digits and 1 nV of the finer
steps, and letting a trim sample run its own first transient while another makes the shared one,
gave 1648 s (913aaa6).

## Using it

The project needs `signoff`, the sign-off command installed on these machines, with ngspice 45
(d_cosim and Icarus Verilog), Magic, netgen, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts
in `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF
PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

Run the whole column at typical and print its figures:

    make column

Run the tests, as CI does (Python packages, the layout, the pytest suite, then `signoff run` on
every configuration in `signoff/`, the spread of the trimmed samples, and the pending list):

    make test

`make BENCH` runs one bench at one corner (`CORNER=ss_cold make loop`), `make logic` the logic's
Icarus benches, `make flow` the OpenROAD flow of the trim logic, `make model-records` the model's
records (the Model records note), `make layout` draws the blocks, `make crossings` runs the
crossings and writes their table, `make plots` redraws the PNGs, `make tables` rebuilds the gm/ID
tables in `sizing/tables/` from ngspice sweeps, and `make pixel-regular` repeats the recorded run of
the regular-Vt transconductor. `python3 doc/tables.py build/signoff --commit COMMIT` prints the
result tables of a finished `make test` run, which the datasheet includes. Benches are plain ngspice decks in
`benches/`; the measurements they hand to Python are in `eupax/`, with their tests in `tests/`.
