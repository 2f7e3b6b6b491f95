Noise at 125 C
==============

The specification holds the input-referred noise (1 MHz to 2 GHz, at the found
code) to 350 nA at the hot corner. The lock holds it at slow_hot (ss, 1.08 V,
worst-case passives) and typ_hot_high (tt, 1.32 V, typical passives), and the
configuration atrgc13_hot holds it at six more 125 C crossings of process,
passives and supply. Every figure below is from the extracted core (rgc_input,
interstage and trim_array from their layouts, the other blocks from their
schematics with estimated wire loads) unless it says otherwise.

The noise bench (benches/noise.py) runs the trim search on the transistors,
then .noise at the found code, and sums every device's integrated output noise
by block and kind of device. Each figure was made with

::

   signoff sim signoff/atrgc13_hot.toml noise --corner CORNER

and signoff's run folder keeps the full list by device (noise_by_device.txt).

Before the change
-----------------

Commit 8d0f2c8 (the circuit of commit e5e4b4f), run on 2026-12-23. Shares are
in nA rms; the total is their root sum of squares, with the smaller groups
(trim gates, follower, bias) left out of the table.

.. list-table::
   :header-rows: 1

   * - 125 C corner
     - Code
     - Total
     - Input NMOS (M1, M2, sink)
     - Array resistors
     - M4
     - Input PMOS (node-a source)
     - Input resistors
     - cs1 PMOS, NMOS
     - cs2 NMOS, resistors
     - Photodiode 50 Ohm
   * - ss, 1.08 V, wcs (slow_hot)
     - 6
     - 311.3
     - 158.8
     - 132.3
     - 121.6
     - 84.1
     - 85.9
     - 79.6, 52.3
     - 61.3, 58.7
     - 47.0
   * - sf, 1.08 V
     - 11
     - 314.0
     - 162.9
     - 134.2
     - 120.6
     - 93.0
     - 91.9
     - 74.0, 48.7
     - 56.8, 56.7
     - 49.7
   * - fs, 1.08 V
     - 11
     - 315.9
     - 163.9
     - 134.7
     - 122.1
     - 92.6
     - 92.2
     - 75.7, 49.7
     - 58.2, 58.1
     - 49.6
   * - tt, 1.2 V
     - 9
     - 342.3
     - 175.5
     - 148.1
     - 135.7
     - 96.8
     - 96.1
     - 82.7, 54.3
     - 63.4, 62.3
     - 54.5
   * - tt, 1.32 V (typ_hot_high)
     - 8
     - 360.9
     - 186.4
     - 157.5
     - 144.6
     - 100.3
     - 99.6
     - 86.6, 56.7
     - 66.1, 64.1
     - 58.7
   * - ff, 1.32 V
     - 8
     - 362.9
     - 189.5
     - 158.2
     - 145.2
     - 101.3
     - 101.5
     - 85.5, 56.1
     - 65.4, 64.0
     - 59.7
   * - ss, 1.32 V, bcs
     - 13
     - 352.5
     - 180.5
     - 153.0
     - 138.0
     - 106.8
     - 101.0
     - 82.9, 54.1
     - 61.3, 61.5
     - 58.7
   * - tt, 1.32 V, bcs
     - 13
     - 353.6
     - 181.9
     - 153.3
     - 138.3
     - 107.4
     - 102.7
     - 81.8, 53.5
     - 61.3, 62.0
     - 58.6

Every block rises by about the same factor from 1.08 V to 1.32 V, so no single
device is the cause. The cause was read in scratch decks outside the project,
on the extracted netlist that the noise bench wrote at typ_hot_high, with the
corner's models at 125 C and the supply set in the deck:

- At one code the supply moves the noise little. At tt, 125 C and code 8 the
  noise is 347 nA at 1.08 V, 355 nA at 1.2 V and 361 nA at 1.32 V.
- The code moves. The search finds code 11 at 1.08 V, 9 at 1.2 V and 8 at
  1.32 V, and each code lower adds 9 to 12 nA, because the transimpedance at
  d (the array) is lower and the bandwidth higher.
- The code moves because the gain from d to out rises with the supply. At
  code 8 the transimpedance at d is 1178 Ohm at every supply, while cs1's gain
  goes from 1.38 to 1.43, cs2's from 1.81 to 1.91 and the follower's from 0.76
  to 0.79 (10 MHz, 1.08 V to 1.32 V), 1.2 dB in all and 1.35 dB for the test
  step. cs1's current rises 9% through its channel-length modulation, cs2's
  follows x (12%), and the follower's follows out (50%), which hangs from vdd
  through cs2's load.
- With cs2 and the follower on an ideal 1.08 V rail at 1.32 V, the search
  found code 10 and the noise was 332 nA.

Ways to hold the gain over the supply that were tried in the same scratch
decks and not built:

- An NMOS sink under the follower held its gain within 0.12 dB, but the sink
  added 46 nA of its own at slow_hot and had about 0.21 V at the test step.
- A PMOS cascode on cs1 with a fixed bias at vdd less 0.75 V took the test
  step's rise from 1.35 dB to about 1 dB, and cost 4% of the bandwidth at
  slow_hot and code 15.
- A rail for cs2's load must sit below 1.08 V, and its noise lands on y, which
  is referred to the input through only about 3.3 kOhm. It was not drawn.

The bandwidth at slow_hot and code 15 is set at node d (679 MHz there, 708 MHz
at out with cs2's zero), and cs1's gate held about 10% of it: with cs1 driven
from a copy of d, d reached 749 MHz and out 782 MHz. So gain was moved ahead of
cs1 instead. A sweep of scratch variants (array units scaled, cs1 narrowed,
leg capacitors and cs2's zero resized, cs2's load re-centred on the untrimmed
value at slow_hot) put typ_hot_high's noise against slow_hot's bandwidth at
code 15 on one curve: about 348 nA at 720 MHz, 341 nA at 710 MHz and 333 nA at
695 MHz. Larger capacitors across the rsil parts of legs 2 and 1, which peak
most, moved along the same curve.

Attempt 1
---------

Built: array units a third larger (rhigh 2.28 um by 1.15 um, rsil 0.5 um by
44.2 um, narrow segments 4.13 um and 8.35 um, leg capacitors kept, so 265 ps),
cs1 at 44 um with a 5 um diode (half the gate load on d), cs2 at 20 um with
162 Ohm of degeneration, a 1.1 pF zero and a 545 Ohm load re-centred on
slow_hot's untrimmed value, and the input sink's and node-a source's gate
filters at 400 kOhm.

From ``signoff run signoff/atrgc13.toml`` (trim bench, five corners) and
``signoff run signoff/atrgc13_hot.toml`` (noise bench, six crossings) on
commit 5ecd347, 2026-12-23 (the CI run of commit f4afac7 gave the same
figures):

.. list-table::
   :header-rows: 1

   * - 125 C corner
     - Code
     - Noise (nA)
     - Bandwidth found, 0, 15 (MHz)
     - Peaking, worst code (dB)
   * - ss, 1.08 V, wcs (slow_hot)
     - 6
     - 308.2
     - 735, 767, 717
     - 0.81
   * - sf, 1.08 V
     - 11
     - 308.3
     -
     -
   * - fs, 1.08 V
     - 11
     - 308.7
     -
     -
   * - tt, 1.2 V
     - 10
     - 325.8
     -
     -
   * - tt, 1.32 V (typ_hot_high)
     - 9
     - 341.2
     - 840, 868, 794
     - 0.69
   * - ff, 1.32 V
     - 9
     - 343.4
     -
     -
   * - ss, 1.32 V, bcs
     - 13
     - 339.8
     -
     -
   * - tt, 1.32 V, bcs
     - 13
     - 340.8
     -
     -

At the other corners the least bandwidth is 822 MHz at typ, 774 MHz at
slow_cold and 924 MHz at fast_cold. The noise row is met at slow_hot and
typ_hot_high, and every crossing reads 350 nA or less. The design target of
335 nA is missed at the four 125 C corners at 1.32 V (339.8 to 343.4 nA), and
320 nA lies off the curve above wherever slow_hot keeps 700 MHz.
The peaking (0.81 dB) and overshoot (12.9%) at slow_hot, code 15, are over
their design targets of 0.7 dB and 12%, within the rows.
