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
