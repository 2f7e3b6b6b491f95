Crossings
=========

Every bench ran once at the eight crossings of the own configuration
(``make crossings``, benches/crossings.sh) on 2026-12-22, on the schematics.
The configuration atrgc13_own simulates the drawn blocks from their
schematics, which carry no wire loads, so the bandwidth and noise below are
schematic figures and read high and low against the extracted core. What
signoff printed is in runs/crossings.txt. The op bench was edited during the
run (M2's margin at the 25 uA test current got a name of its own), so some op
blocks print m2_margin_mv twice and others print m2_margin_test_mv.

The table was taken from runs/crossings.txt by reading each block. Limits are
the specification's where it has one and the own configuration's otherwise.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pulse (mV)
     - zt trimmed, held (dBohm)
     - range down, up (dB)
     - bandwidth, least (MHz)
     - noise (nA)
     - M2, sink margin (mV)
   * - sf, 1.08 V, -40 C
     - 52.6
     - 68.44, 67.31
     - 2.54, 2.88
     - 713
     - 264
     - 230, 89
   * - fs, 1.08 V, -40 C
     - 52.4
     - 68.23, 67.31
     - 2.87, 3.30
     - 697
     - 259
     - 126, 128
   * - sf, 1.08 V, 125 C
     - 53.1
     - 68.41, 67.11
     - 2.95, 3.31
     - 590
     - 317
     - 170, 136
   * - fs, 1.08 V, 125 C
     - 50.4
     - 67.94, 67.49
     - 2.98, 3.29
     - 573
     - 318
     - 62, 172
   * - ss, 1.08 V, 125 C, low resistors
     - 50.6
     - 67.94, 67.43
     - 2.95, 3.23
     - 592
     - 306
     - 110, 98
   * - ff, 1.08 V, 125 C, low resistors
     - 51.9
     - 68.12, 67.60
     - 2.99, 3.34
     - 625
     - 318
     - 117, 195
   * - ff, 1.32 V, -40 C, high resistors
     - 53.2
     - 68.38, **69.03**
     - 2.71, 3.12
     - 775
     - 317
     - 200, 352
   * - tt, 1.2 V, 125 C
     - 52.3
     - 68.23, 68.23
     - 2.90, 3.26
     - 627
     - 343
     - 121, 253

Cases against the limits:

- The pulse (44.8 to 56.3 mV), the trimmed transimpedance (67 to 69 dBohm),
  the macro's trim range (2.4 dB), peaking (1.0 dB), overshoot (15%),
  start-up, the overload recovery (3.7 to 5.9 ns), M2's margin and the bias
  loop (no overshoot) hold at every crossing.
- zt_held reads 69.03 dBohm at ff, 1.32 V, -40 C with high resistors, against
  69. It is listed in signoff/pending.
- The array alone gives 2.19 dB down at sf, -40 C and 2.34 dB at ss, 125 C
  with low resistors, against the own 2.4 dB. It is listed in signoff/pending.
- The bandwidth misses 700 MHz at code 15 at every crossing but ff at 1.32 V,
  as at the four corners.
- Noise stays under the specification's 350 nA at every crossing, but above
  the design target of 330 nA at tt, 125 C (343 nA).

Mended cases that stay as rows of atrgc13_own: M2's margin at fs, 1.08 V,
125 C (25 mV before R1 was raised, now 62 mV; row m2_headroom and
m2_headroom_test) and the held transimpedance over temperature (row zt_held).
