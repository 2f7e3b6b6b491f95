Crossings
=========

Every bench ran once at the eight crossings of the own configuration
(``make crossings``, benches/crossings.sh) on 2026-12-23 at commit 185571d, on
the schematics. The configuration atrgc13_own simulates the drawn blocks from
their schematics, which carry no wire loads, so the bandwidth and noise below
are schematic figures. What signoff printed is in runs/crossings.txt.

The table was taken from runs/crossings.txt by reading each block. The main
bench trims at the crossing itself, the trim bench also runs the production
search at 27 C and 1.2 V and holds that code (zt held). Limits are the
specification's where it has one and the own configuration's otherwise.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pulse (mV)
     - zt trimmed, held (dBohm)
     - range down, up (dB)
     - bandwidth, least (MHz)
     - noise (nA)
     - margins of M2, input sink, inter-stage sink (mV)
   * - sf, 1.08 V, -40 C
     - 52.2
     - 68.17, 67.77
     - 2.61, 2.97
     - 922
     - 261
     - 261, 78, 296
   * - fs, 1.08 V, -40 C
     - 52.4
     - 68.15, 67.70
     - 2.82, 3.29
     - 897
     - 250
     - 149, 117, 242
   * - sf, 1.08 V, 125 C
     - 53.4
     - 68.25, 67.38
     - 2.85, 3.25
     - 853
     - 326
     - 178, 125, 266
   * - fs, 1.08 V, 125 C
     - 51.9
     - 68.03, 67.59
     - 2.84, 3.22
     - 847
     - 326
     - 64, 161, 202
   * - ss, 1.08 V, 125 C, low resistors
     - 51.2 (code 15, out of range)
     - not scored (search rejected), 67.37
     - 2.86, 3.22
     - 875
     - 326
     - 118, 87, 181
   * - ff, 1.08 V, 125 C, low resistors
     - 51.8 (code 15, out of range)
     - not scored (search rejected), 67.41
     - 2.90, 3.28
     - 882
     - 329
     - 137, 185, 319
   * - ff, 1.32 V, -40 C, high resistors
     - 52.9
     - 68.16, 68.49
     - 2.65, 3.03
     - 839
     - 253
     - 246, 342, 575
   * - tt, 1.2 V, 125 C
     - 53.2
     - 68.18, 68.18
     - 2.81, 3.18
     - 882
     - 345
     - 137, 242, 355

Cases against the limits:

- The pulse (44.8 to 56.3 mV), the trimmed and held transimpedance (67 to 69
  dBohm), the macro's trim range (2.4 dB), peaking (0.74 dB at most),
  overshoot (12.8% at most, tt, 1.2 V, 125 C), start-up (5.1 us at most), the
  overload recovery (3.9 to 5.8 ns) and every margin at rest and at the 25 uA
  test current (M2 61 mV at fs, 1.08 V, 125 C at the test current) hold at
  every crossing.
- The bias loop's step settles from below without passing its level at every
  crossing, so its overshoot reads 0%, measured in the step's own direction
  since commit 85d96e5 (3.6 to 6.6 mV steps).
- At ss and ff, 1.08 V, 125 C with low resistors the untrimmed value is 64.7
  dBohm, so a search run at the crossing ends at code 15 and raises
  out_of_range, and the trim bench leaves zt trimmed unscored there (code 15
  gave 67.89 and 67.94 dBohm in the run of commit 8b9e31b, before a rejected
  search stopped scoring it). The production
  search at 27 C and 1.2 V finds code 14 there, and the held code gives 67.37
  and 67.41 dBohm.
- The array alone gives 2.28 dB down at sf, -40 C and 2.39 dB at ss, 125 C
  with low resistors, against the own 2.4 dB. It is listed in signoff/pending.
- The bandwidth holds 700 MHz at every code on the schematic. It is a row of
  the extracted core only at the five corners.
- The noise here is on the schematic, which carries no wire loads in the drawn
  blocks and so reads more bandwidth and more noise than the extracted core:
  345 nA at tt, 1.2 V, 125 C against 326 nA extracted. The hot crossings are
  rows of atrgc13_hot on the extracted core (runs/noise.rst).

Mended cases that stay as rows of atrgc13_own: M2's margin at fs, 1.08 V,
125 C (row m2_headroom and m2_headroom_test), the held transimpedance over
temperature and supply (row zt_held, 69.03 dBohm at ff, 1.32 V, -40 C with
high resistors before the tester's threshold moved, now 68.49 dBohm), and the
inter-stage sink and the input sink at rest and at the test current (rows
load_sink_headroom, load_sink_headroom_test, input_sink_headroom and
input_sink_headroom_test). Noise at the 125 C crossings, found over the
specification at 1.32 V, stays as the rows noise_hot_crossings of atrgc13_hot.
