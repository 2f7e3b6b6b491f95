Crossings
=========

Every bench ran once at the eight crossings of the own configuration
(``make crossings``, benches/crossings.sh) on 2026-12-23 at commit 86bf4c5, on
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
     - 53.6
     - 68.41, 68.02
     - 2.59, 2.88
     - 953
     - 276
     - 261, 78, 300
   * - fs, 1.08 V, -40 C
     - 53.6
     - 68.38, 67.49
     - 2.90, 3.33
     - 932
     - 268
     - 149, 117, 244
   * - sf, 1.08 V, 125 C
     - 53.5
     - 68.40, 67.51
     - 2.97, 3.33
     - 827
     - 329
     - 178, 125, 264
   * - fs, 1.08 V, 125 C
     - 52.6
     - 68.27, 67.38
     - 2.97, 3.33
     - 822
     - 331
     - 64, 161, 199
   * - ss, 1.08 V, 125 C, low resistors
     - 50.8 (code 15, out of range)
     - 67.93, 67.41
     - 2.97, 3.26
     - 862
     - 336
     - 118, 87, 181
   * - ff, 1.08 V, 125 C, low resistors
     - 52.6 (code 15, out of range)
     - 68.20, 67.65
     - 3.08, 3.42
     - 873
     - 340
     - 137, 185, 316
   * - ff, 1.32 V, -40 C, high resistors
     - 51.9
     - 68.07, 68.71
     - 2.75, 3.12
     - 901
     - 281
     - 246, 342, 570
   * - tt, 1.2 V, 125 C
     - 51.7
     - 68.08, 68.08
     - 2.95, 3.30
     - 860
     - 356
     - 137, 242, 351

Cases against the limits:

- The pulse (44.8 to 56.3 mV), the trimmed and held transimpedance (67 to 69
  dBohm), the macro's trim range (2.4 dB), peaking (0.48 dB at most),
  overshoot (11.4% at most), start-up (5.0 us at most), the overload recovery
  (3.8 to 5.7 ns) and every margin at rest and at the 25 uA test current (M2
  61 mV at fs, 1.08 V, 125 C at the test current) hold at every crossing.
- At ss and ff, 1.08 V, 125 C with low resistors the untrimmed value is 64.7
  and 64.8 dBohm, so a search run at the crossing ends at code 15 and raises
  out_of_range, although code 15 gives 67.93 and 68.20 dBohm. The production
  search at 27 C and 1.2 V finds code 14 there, and the held code gives 67.41
  and 67.65 dBohm.
- The array alone gives 2.20 dB down at sf, -40 C and 2.33 dB at ss, 125 C
  with low resistors, against the own 2.4 dB. It is listed in signoff/pending.
- The bandwidth holds 700 MHz at every code on the schematic. It is a row of
  the extracted core only at the four corners.
- Noise stays above the design target of 330 nA at four hot crossings, and
  above the specification's 350 nA (a row at slow_hot only) at tt, 1.2 V,
  125 C, with 356 nA.

Mended cases that stay as rows of atrgc13_own: M2's margin at fs, 1.08 V,
125 C (row m2_headroom and m2_headroom_test), the held transimpedance over
temperature and supply (row zt_held, 69.03 dBohm at ff, 1.32 V, -40 C with
high resistors before the tester's threshold moved, now 68.71 dBohm), and the
inter-stage sink and the input sink at rest and at the test current (rows
load_sink_headroom, load_sink_headroom_test, input_sink_headroom and
input_sink_headroom_test).
