Trim array mismatch attempts
============================

The own rows array_step_mismatch and array_monotonic_mismatch hold the array's
largest step to 0.6 dB and its smallest to 0.1 dB in 8 mismatch samples at
typ. Every unit's rhigh segment (2.1 um by 0.62 um) carries the kit's 5% sheet
mismatch, and it is the smallest device of the unit, so it sets the spread of
the steps. We tried larger rhigh segments at the same width-to-length ratio.

The mismatch figures come from
``signoff sim signoff/atrgc13_own.toml trim_array --corner typ --samples 8`` on
copies of commit 55d3081 with only the segment size changed (schematic,
2026-12-22). The transimpedance and bandwidth come from scratch decks outside
the project (the whole macro on the schematic with the photodiode model and
150 fF load, AC at codes 0, 8 and 15).

.. list-table::
   :header-rows: 1

   * - Attempt
     - rhigh segment (um)
     - largest step, worst sample (dB)
     - smallest step, worst sample (dB)
     - code 8 at typ (dBohm)
     - code 15 at slow_hot (MHz)
     - code 15 at typ (MHz)
   * - 0
     - 2.1 by 0.62 (as built)
     - 0.612
     - 0.077
     - 67.75
     - 546
     - 710
   * - 1
     - 2.98 by 0.88, twice the area
     - 0.568
     - 0.136
     - 67.50
     - 538
     - 706
   * - 2
     - 4.2 by 1.24, four times the area
     - 0.541
     - 0.179
     - 67.32
     - 523
     - 691

Twice the area meets both rows. It is not built. The drawn array places one
unit a column at 3.0 um pitch, set by the rhigh width, so attempt 1 makes the
array about 57 um longer, and node a and d carry that much more wire. On the
schematic it already costs 1.5% at code 15, where the bandwidth row misses by
the largest margin. The array's geometry will be drawn again with the bandwidth
work (a shorter array with gates in the middle of the legs), and the larger
segments go in with it, turned so that their width does not set the column
pitch. The longer end contacts also lower the unit's resistance by about 0.25 dB
and shift the rhigh and rsil balance, so the temperature coefficient must be
checked again then.

These attempts were measured with the bench as it then was, which built one
array for each code, so that each step compared two arrays with their own
mismatch draws. The bench now steps one array through the codes (design
notes, "Mismatch rows compared sixteen arrays"). The redrawn array uses units
of 3 um by 1.15 um in the fixed leg and legs 8 and 4, with 44% of each leg in
rsil, and on the stepped bench the 8 samples at typ give a largest step of
0.478 to 0.490 dB and a smallest of 0.269 to 0.275 dB (signoff sim of the
trim_array bench in atrgc13_own on 2026-12-23).
