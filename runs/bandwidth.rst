Bandwidth attempts
==================

The bandwidth row asks for 700 MHz at the found code and at codes 0 and 15 at
every corner. Each attempt below was run with the trim bench
(``signoff sim signoff/atrgc13.toml trim --corner C --samples 0``) on
2026-12-22, on the schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - typ, worst code
     - slow_hot, worst code
     - slow_cold, worst code
     - fast_cold, worst code
   * - 0
     - first cut, rsil array, 30 fF damping
     - 558 MHz (earlier deck, rsil array 650 MHz at code 8 alone)
     - not run
     - not run
     - not run
   * - 1
     - rhigh array, damping at its smallest size
     - 558 MHz
     - 494 MHz
     - 464 MHz
     - 656 MHz
   * - 2
     - trim switches halved (c_d 157 fF to 108 fF), cs1 and cs2 gain raised
       from 2.0 to 2.6, array resistance lowered by a factor of 0.77
     - 669 MHz
     - 563 MHz
     - 569 MHz
     - 776 MHz
   * - 3
     - R1 from 300 Ohm to 365 Ohm (gm1 R1 up by a fifth), M2, input sink and
       node-a source at 100 uA, M4 at 70 um and cs1 at 84 um (less gate load
       on a and d), array re-centred
     - 690 MHz
     - 586 MHz
     - 556 MHz
     - 800 MHz

After attempt 3 the PMOS trim gates were widened for the skewed corners,
which cost about 2% (CI run of 2026-12-22: 678 MHz at typ, 574 MHz at
slow_hot, 545 MHz at slow_cold, 788 MHz at fast_cold, each at code 15).

Code 15 is the worst code at every corner. After attempt 3 the found code
and code 0 hold 700 MHz at typ and fast_cold, and the trimmed code misses only
at the slow corners. Noise rose with each attempt (331 nA at typ and 323 nA at
slow_hot after attempt 3, against 350 nA), so the remaining gap cannot be
bought with more input-stage current.

Between attempts 2 and 3 we ran AC on the whole macro at slow_hot and code 13
in scratch decks outside the project. The inter-stage output alone reached only
681 MHz there, and the later stages took 10% more. More current in M4 (0.75 mA
at 150 um) changed the bandwidth by under 3%, a second sink under R4 by under
3%, a larger R1 (gm1 R1) by 4% to 6%, and a 70 um M4 by 1%. The three poles
(input, inter-stage, later stages) sit within a factor of two of each other,
so no single change closes the row.

Attempts after the first cut's review
-------------------------------------

The review of the first cut asked for 770 MHz on the schematic at codes found,
0 and 15 at every corner, and 330 nA or less at slow_hot and the hot
crossings. Attempts 4 and 5 were run with the trim bench
(``signoff sim signoff/atrgc13.toml trim --corner C --samples 0``) on
2026-12-22, schematics with estimated wire loads. Attempt 6 and the variant of
attempt 5 were run in scratch decks outside the project (the same macro, the
photodiode model and 150 fF load, AC at codes 0, 8 and 15, .noise at code 8),
so their figures are at code 8 rather than at the found code.

Bandwidth in MHz at the found code, code 0 and code 15, and input noise at the
found code:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - 4
     - trim array legs of series rhigh and rsil units (temperature
       coefficient cancelled), R1 from 365 Ohm to 435 Ohm, tester centred
     - code 9: 882, 1008, 644; 321 nA
     - code 7: 627, 740, 477; 311 nA
     - code 7: 833, 983, 597; 275 nA
     - code 11: 1021, 1281, 808; 320 nA
   * - 5 (kept)
     - attempt 4 with 8 kOhm degeneration in the node-a source units and a
       0.5 pF zero across cs2's degeneration
     - code 9: 914, 1049, 668; 314 nA
     - code 7: 670, 782, 503; 314 nA
     - code 7: 872, 1023, 620; 264 nA
     - code 11: 1050, 1318, 826; 309 nA
   * - 5, variant
     - attempt 5 with the array 1.5 dB lower, cs2's load raised to keep the
       gain, and a 0.7 pF zero
     - code 8: 981, 1092, 743; 345 nA
     - code 8: 728, 812, 559; 330 nA
     - code 8: 938, 1072, 695; 279 nA
     - code 8: 1235, 1363, 915; 357 nA
   * - 6
     - attempt 5 with R4 replaced by an NMOS sink of 0.5 mA (20 um by 0.5 um,
       400 Ohm rsil degeneration, mirrored from a diode with the same
       degeneration ratio)
     - code 8: 1011, 1124, 857; 338 nA
     - code 8: 793, 896, 637; 313 nA
     - code 8: 1025, 1164, 857; 280 nA
     - code 8: 1167, 1283, 993; 347 nA

Compensating the temperature coefficient raised the untrimmed value at
slow_hot from 66.0 to 68.4 dBohm, so code 15 there now reads 71.5 dBohm
instead of 69.7, and slow_hot took over from slow_cold as the worst corner.
Every change that bought bandwidth also raised the noise. The variant of
attempt 5 reached 559 MHz at slow_hot and code 15, but gave 373 nA at tt and
125 C. Attempt 6 raised the inter-stage loop gain by about 1.3 dB and gained
25% at every corner with no noise cost, because the degenerated sink is nearly
as quiet as R4. It also made the gain less sensitive to the supply (0.5 dB
from 1.2 V to 1.08 V at tt, against 0.9 dB). It was not kept in this round,
because M2's margin fell to 34 mV with fast NMOS and slow PMOS at 1.08 V and
125 C, the output buffer's sink left saturation at slow_hot, and the change of
topology needs its own review.

Attempt 5 is kept. Its worst figure is 503 MHz at slow_hot and code 15, and
the row stays open. The inter-stage current sink of attempt 6, with the
headroom of M2 and the buffer reworked, is where the next round starts.

Attempt 5 on the extracted core (CI run of commit e1c0b30, rgc_input,
interstage and trim_array from their layouts): found code, code 0 and code 15
give 699, 969 and 423 MHz at typ, 509, 707 and 314 MHz at slow_hot, 699, 950
and 387 MHz at slow_cold, and 675, 1245 and 531 MHz at fast_cold. The best
figure of the row is therefore 314 MHz, extracted.

Attempts after the drawn core's review
--------------------------------------

The review of the drawn core asked for 770 MHz on the extracted core at codes
found, 0 and 15 at every corner. Attempts 7 and 8 were run on 2026-12-23 in
scratch decks outside the project with the extracted netlists of the blocks
as drawn at the time (the photodiode model and 150 fF load, the search
emulated on the DC step with the tester's threshold of the time, 54.9 mV, AC
and .noise at the found code and codes 0 and 15). Attempt 9 is the trim bench
(``signoff sim signoff/atrgc13.toml trim --corner C --samples 0``) on the
final extracted core, and the CI run of commit e5e4b4f gave the same figures.

Bandwidth in MHz at the found code, code 0 and code 15, and input noise at the
found code:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - 7
     - M4 into a degenerated NMOS sink (loop gain 13 to 21 dB), a gate
       between each leg's rhigh and rsil parts, rhigh units of 3 um by
       1.15 um, the output follower into an rsil load, cs2's zero at 0.7 pF,
       R1 at 456 Ohm; the array's first redraw, rgc_input as landed
     - code 9: 829, 1050, 618; 309 nA
     - code 7: 671, 855, 516; 305 nA
     - code 6: 843, 1035, 592; 261 nA
     - code 13: 837, 1235, 729; 278 nA
   * - 8
     - attempt 7 with legs 2 and 1 in two narrow rhigh segments each, the
       array's rhigh side redrawn in one compact group a leg beside its gate,
       rgc_input redrawn
     - code 9: 914, 1148, 710; 316 nA
     - code 7: 769, 934, 596; 314 nA
     - code 6: 944, 1136, 676; 268 nA
     - code 13: 926, 1348, 836; 284 nA
   * - 9
     - attempt 8 with a capacitor across each part of every switched leg
       (200 ps with that part's resistance), the fixed leg's 2 fF removed,
       cs2's zero at 1.2 pF, the tester's threshold at 53.8 mV
     - code 9: 885, 912, 836; 310 nA
     - code 6: 722, 750, 708; 311 nA
     - code 6: 816, 848, 803; 247 nA
     - code 13: 992, 1067, 960; 294 nA

Attempt 9 meets the row at every corner and code, with 708 MHz at slow_hot,
code 15 as its least figure, but not the 770 MHz target at slow_hot. Its
largest peaking is 0.49 dB and its largest overshoot 10.4% (slow_hot, code
15), its phase margin 63.7 to 65.7 degrees at code 15 and 72.8 to 74.5 degrees
at code 0, its loop gain 21.1 to 21.7 dB, and node a carries 273 to 287 fF at
code 15 and 10 MHz. Attempts 7 and 8 peaked at code 0 and slow_cold by 1.18
and 1.09 dB, with 15.9% and 14.9% overshoot, against 1.0 dB and 15%. In attempt 9 the leg
capacitors damp the low codes, where the legs that carry them are on. At
code 15 they tie each open leg's rsil to d above a few hundred MHz, so the
leg's distributed RC no longer takes loop gain near the crossover. That
allowed the larger zero in cs2. Ideal capacitors of 100, 160 and 200 ps in
the extracted array of attempt 8 gave 648, 700 and 712 MHz at slow_hot,
code 15, with cs2's zero at 0.7, 1.1 and 1.2 pF, and 0.47, 0.56 and 0.49 dB
of peaking at code 0.

Levers tried in scratch decks on the schematic at slow_hot, code 15 that were
not kept:

- M4 at 0.5 mA and 88 um (same density): +2%.
- The array 1 dB lower and cs2 1 dB higher: +1%, with 335 nA at slow_hot and
  358 nA at tt, 1.2 V, 125 C.
- cs1 at half its size: +1%.
- A PMOS cascode on M4 from an ideal bias: +18%, but the phase margin fell to
  55 degrees and code 0 peaked by 1.4 dB.
- One rhigh segment a leg: +0.6% against attempt 8, but the mismatch rows
  failed (design notes, "Single rhigh segments failed the mismatch rows").

The plan names a follower inside the loop as the next lever. It does not fit
at 1.08 V (design notes, "The follower in the loop does not fit at 1.08 V").
