Eupax column front end
======================

Eupax is the column front end of a linear push-broom image sensor for an Earth-observation
satellite, on SKY130 at 1.71 to 1.89 V and -20 to 85 C. Each column has a 3T current-mode gain
pixel whose low-Vt pfet transconductor (Mtr, ``pfet_01v8_lvt`` W 0.5 um L 0.5 um) works in triode.
A two-stage Miller amplifier holds Mtr's source-drain voltage Vsd, so the pixel's transconductance,
and with it the column gain, is proportional to Vsd (25 to 120 mV). A self-biased cascoded mirror
with a x1/x2 switch copies the pixel current into a switched-current CDS, which subtracts the reset
current from the signal current and holds the difference in a current memory that the ADC reads.
A 5-bit resistor-string DAC moves Vsd by 1 mV a code, so that columns can be trimmed to one gain in
production. Every bias and the DAC string conduct only in the 8 us readout window of each 125 us
line.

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
     - self-biased cascode nfet mirror, second output gated by gsel
     - 71.6 x 11.5 um
     - 823
   * - cds_memory
     - signal memory (pfet lvt) and output memory (nfet lvt), each in two halves (the second used
       at x2), cascoded, pedestal in shr only, read cascode
     - 102.3 x 93.2 um
     - 9537
   * - trim_dac
     - 32-segment ``res_high_po`` string centred on vref1, active-low pfet taps
     - schematic
     - not drawn
   * - trim_logic
     - trim and gsel registered on en's rising edge, asynchronous reset to code 16 and x1, tap
       decoder
     - standard cells (sky130hd), placed and routed by the stock flow
     - 2500 (die 70 x 70 um, core 50 x 50 um)

The four drawn blocks take 13282 um2. Stacked as the wire loads of the column assume (amplifier,
mirror and memory under one another, at most 103 um wide, 164 um tall with the pixel), the column
without its DAC and logic fills about 16900 um2.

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
     - nothing conducts while it is low; also the trim register's clock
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
     - taken at en's rising edge, Vsd rises 1 mV a code
   * - rst, shs, shr, rd
     - clock
     -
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
     - the signal memory tracks k(Isig + Ika), Ika being the keep-alive current
   * - rst
     - 3.6 to 6.0 us
     - pd held at vrst
   * - shr
     - 3.8 to 5.9 us
     - the output memory tracks I0 + k(Isig - Irst)
   * - rd
     - 6.0 to 7.5 us
     - the output memory sinks its current from iout
   * - shutter rst
     - 7.6 to 7.95 us
     - starts the integration (120.55 us), which ends when shs falls in the next line

trim and gsel must be stable from 1 us before en rises to 100 ns after it (the flow's input
constraints); a change inside a line takes effect at the next line. en must fall in every line,
because the amplifier's bias lines are sampled again only in shs, and they droop by about 32 mV/ms
at 85 C while en is held high.

Gain settings and trim
----------------------

The column gain is G = k beta Vsd, with k = 1 or 2, and Vsd = vref2 - vref1 + (code - 16) mV.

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
- The real-number model, with coefficients from DC runs of the pixel, amplifier and DAC at 27 C and
  1.8 V, gives the gain at every code. The column's offset of Vsd is found from its code-16 gain,
  and the model picks the code nearest the reference gain.
- The code is confirmed on the column. After a confirmation the offset is found again at that code,
  and the search ends once the model picks a code already read, after three confirmations at most.

RESULTS_PLACEHOLDER
