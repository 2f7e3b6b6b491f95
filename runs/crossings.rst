Crossings
=========

Every bench ran once at the eight crossings of the own configuration
(``make crossings``, benches/crossings.sh) on 2026-12-24 at commit 18922f7, on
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
     - 53.9
     - 68.47, 67.68
     - 2.60, 2.96
     - 911
     - 250
     - 261, 78, 296
   * - fs, 1.08 V, -40 C
     - 52.0
     - 68.10, 67.66
     - 2.82, 3.29
     - 885
     - 249
     - 149, 117, 242
   * - sf, 1.08 V, 125 C
     - 53.2
     - 68.23, 67.36
     - 2.85, 3.25
     - 847
     - 326
     - 178, 125, 266
   * - fs, 1.08 V, 125 C
     - 51.8
     - 68.03, 67.60
     - 2.84, 3.22
     - 840
     - 326
     - 64, 161, 202
   * - ss, 1.08 V, 125 C, low resistors
     - 50.8 (code 15, out of range)
     - not scored (search rejected), 67.32
     - 2.86, 3.22
     - 868
     - 325
     - 118, 87, 181
   * - ff, 1.08 V, 125 C, low resistors
     - 51.7 (code 15, out of range)
     - not scored (search rejected), 67.40
     - 2.90, 3.28
     - 874
     - 329
     - 137, 185, 319
   * - ff, 1.32 V, -40 C, high resistors
     - 53.1
     - 68.20, 68.87
     - 2.66, 3.04
     - 823
     - 251
     - 246, 342, 575
   * - tt, 1.2 V, 125 C
     - 53.3
     - 68.19, 68.19
     - 2.81, 3.19
     - 875
     - 344
     - 137, 242, 355

Cases against the limits:

- The pulse (44.8 to 56.3 mV), the trimmed and held transimpedance (67 to 69
  dBohm), the macro's trim range (2.4 dB), peaking (0.64 dB at most),
  overshoot (11.7% at most, tt, 1.2 V, 125 C), start-up (5.1 us at most), the
  overload recovery (3.9 to 5.9 ns) and every margin at rest and at the 25 uA
  test current (M2 61 mV at fs, 1.08 V, 125 C at the test current) hold at
  every crossing.
- The bias loop's step settles from below without passing its level at every
  crossing, so its overshoot reads 0%, measured in the step's own direction
  since commit 85d96e5 (3.6 to 6.6 mV steps).
- At ss and ff, 1.08 V, 125 C with low resistors the untrimmed value is 64.6
  dBohm, so a search run at the crossing ends at code 15 and raises
  out_of_range, and the trim bench leaves zt trimmed unscored there (code 15
  gave 67.89 and 67.94 dBohm in the run of commit 8b9e31b, before a rejected
  search stopped scoring it). The production
  search at 27 C and 1.2 V finds code 14 there, and the held code gives 67.32
  and 67.40 dBohm.
- With ff and high resistors the production search at 27 C and 1.2 V now
  ends at code 5 (code 4 at commit 185571d), so the held value at 1.32 V and
  -40 C reads 68.87 dBohm, 0.13 dB under the limit. The code moved because
  the gain after d changed with the mend of the peaking at ss, 1.32 V, 125 C
  (design notes).
- The array alone gives 2.28 dB down at sf, -40 C and 2.39 dB at ss, 125 C
  with low resistors, against the own 2.4 dB. It is listed in signoff/pending.
- The bandwidth holds 700 MHz at every code on the schematic. It is a row of
  the extracted core only at the five corners.
- The noise here is on the schematic, which carries no wire loads in the drawn
  blocks and so reads more bandwidth and more noise than the extracted core:
  344 nA at tt, 1.2 V, 125 C against 326 nA extracted. The hot crossings are
  rows of atrgc13_hot on the extracted core (runs/noise.rst).

Mended cases that stay as rows of atrgc13_own: M2's margin at fs, 1.08 V,
125 C (row m2_headroom and m2_headroom_test), the held transimpedance over
temperature and supply (row zt_held, 69.03 dBohm at ff, 1.32 V, -40 C with
high resistors before the tester's threshold moved, now 68.87 dBohm), and the
inter-stage sink and the input sink at rest and at the test current (rows
load_sink_headroom, load_sink_headroom_test, input_sink_headroom and
input_sink_headroom_test). Noise at the 125 C crossings, found over the
specification at 1.32 V, stays as the rows noise_hot_crossings of atrgc13_hot.
