Trim of column pairs
====================

Bench ``trim_pair`` trims both columns of a pair on one DAC string, for 10 fixed-seed mismatch
samples at tt, ss_cold and ff_hot. Each code is found at 27 C and 1.8 V and then held at the corner,
and both columns of a sample count as members of the run. This note is written by
``eupax.pair_spread`` from the run of commit 9bf5b6b.

.. list-table::
   :header-rows: 1

   * - Gain at mid gain, 10 pairs (20 columns) a corner (transistors)
     - tt
     - ss_cold
     - ff_hot
   * - before trim, 27 C and 1.8 V: sigma
     - 1.57%
     - 1.63%
     - 1.51%
   * - before trim, worst
     - 4.19%
     - 4.17%
     - 4.21%
   * - after trim, held at the corner: worst against the mismatch-free column (at most 2%)
     - 0.68%
     - 0.86%
     - 0.66%
   * - after trim: worst against the mean of the corner's columns (at most 2%)
     - 0.69%
     - 0.85%
     - 0.74%
   * - mean trimmed gain
     - 5.173 uA/V
     - 5.364 uA/V
     - 4.965 uA/V
   * - codes used
     - 13 to 18
     - 13 to 18
     - 13 to 18
   * - pair runs on transistors a sample (mean, most), and shared runs read
     - 2, 3, 0.9
     - 3, 4, 1.8
     - 3.3, 4, 1.8

Every trimmed column lies within 2% of the mean of its corner's columns and of the mismatch-free
column.
