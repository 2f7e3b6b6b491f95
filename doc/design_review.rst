Design review
=============

The plan was reviewed by hand calculation from the kit's device data before
any design work, by reviewers who had no part in it. The findings below carry
the failing case, the fix that went into the plan and where the first cut shows
it. A later reading of the plan added the case at the end of the table.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trim switches have no drive at mid-rail (slow_cold, a = d = 0.48 V), so a
       series array trims only about 1 dB each way.
     - blocks trim range
     - Parallel-leg conductance array, each gate at the d end and at 25% of its
       leg or less at every corner.
     - benches/trim_array.sp at four corners; row trim_range at every corner
       (trim bench)
   * - 2
     - Levels not drawn from kit data; at slow_cold the input, M4 and the buffer
       sink run out of headroom.
     - blocks pulse, transimpedance and bandwidth at slow_cold
     - Replica bias of M1 with a copy of R1, M2 at about 1 uA/um, M4 at about
       5 uA/um, buffer at 0.25 mA.
     - op bench, recorded at typ, slow_cold and the skewed corners in the
       operating-point record
   * - 3
     - Inter-stage too slow and peaky across codes.
     - blocks bandwidth and peaking
     - M4 at 0.5 mA, loop gain 3 to 4, damping across the fixed leg, more gain
       after the inter-stage.
     - rows bandwidth, peaking and overshoot at codes found, 0 and 15 (trim
       bench); bandwidth is still open
   * - 4
     - Noise shares did not close (340 to 410 nA at slow_hot).
     - likely blocks noise
     - Booster at 0.9 mA with R1 about 0.33 kOhm, every term budgeted.
     - row noise at slow_hot (trim bench)
   * - 5
     - A one-bit comparison ends up to a full step below target, and range and
       step targets conflicted.
     - costs margin
     - Threshold 0.25 dB above the 50.2 mV target, range 2.7 dB each way with
       the largest step 0.6 dB.
     - rows zt_trimmed and zt_trimmed_mismatch (trim bench); row pulse (main
       bench)
   * - 6
     - The DC trim step and the 10 MHz transimpedance differ, so the trimmed
       10 MHz value ends off target.
     - costs margin
     - Input sink with L of 1 um or more.
     - dc_step_error_db printed by the trim bench at the found code
   * - 7
     - An overload slews the input to about 3 V and recovers in about 11 ns.
     - misses the stretch row
     - PMOS clamp from in to vss gated by M2's gate.
     - overload bench at every corner (recovery_ns and in_peak_v)
   * - 8
     - The CPU budget left out the planted faults.
     - minor
     - Faults aim at rows of short benches.
     - the planted faults rerun one row each (pulse_typical, model_gain,
       logic_bench); CI of commit 31fd917 spent 140 s on them
   * - 9
     - M4's VSD is VSG4 - VGS3, which collapses with slow NMOS and fast PMOS at
       -40 C (about 0.04 V), and no CI corner skews the two.
     - blocks gain and bandwidth on skewed parts
     - M3 removed; M4's drain closes the loop through the array, so its margin
       no longer rests on NMOS and PMOS tracking.
     - rows m4_headroom and m2_headroom of the project's own configuration
       atrgc13_own (op bench at the four corners and both skewed corners at
       -40 C)

Review of the first cut
-----------------------

The first cut was read and simulated by one reviewer who had no part in it.
Its findings, with what we changed:

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - rhigh's spread and -2300 ppm/K were uncompensated, so at 1.08 V, 125 C
       with low resistors code 15 reached only 65 dBohm, and at ff, 1.32 V,
       -40 C with high resistors code 0 gave 69.4 dBohm.
     - blocks zt_trimmed and pulse at crossings
     - Every array leg is a string of units of rhigh and rsil in series (about
       45% and 55% by resistance). The code-8 value at tt now moves 0.1 dB
       from -40 C to 125 C.
     - trim and main benches at the crossings (runs/crossings.txt, make
       crossings); zt_trimmed at the four corners
   * - 11
     - One production trim did not hold over temperature: code 8 gave 64.9
       dBohm at 125 C and 69.5 at -40 C.
     - blocks holding 68 dBohm after production trim
     - The compensation of case 10. The trim bench runs the search at 27 C and
       1.2 V on the corner's process and resistors and holds that code.
     - row zt_held and zt_held_mismatch of atrgc13_own, at every corner and
       crossing of that configuration
   * - 12
     - M2 had 17 to 25 mV of margin with fast NMOS and slow PMOS at 1.08 V,
       125 C, and less at the 25 uA test current.
     - blocks m2_headroom
     - R1 from 365 Ohm to 435 Ohm, so I1 R1 rose by about 55 mV. The input
       sink keeps 77 mV at ss, 1.08 V, -40 C.
     - row m2_headroom at every corner of atrgc13_own, at dark and at 25 uA
   * - 13
     - Noise had no margin at hot corners with low resistors (380 nA at ss,
       125 C, bcs).
     - blocks noise at crossings
     - The compensation restores the trimmed feedback resistance. The node-a
       source units got 8 kOhm of degeneration each.
     - noise_na of the trim bench at the hot crossings (runs/crossings.txt);
       row noise at slow_hot
   * - 14
     - The tester's comparison was centred on the DC step, which reads 0.2 to
       0.4 dB above the 10 MHz value.
     - costs margin
     - The threshold is 54.9 mV, which aims the 10 MHz value at 68.3 dBohm,
       the middle of the spread a held code shows between 1.08 V and 1.32 V.
     - rows zt_trimmed, zt_held
   * - 15
     - The bandwidth is lost at node d and by the end-code transimpedance.
     - blocks bandwidth
     - Zero across cs2's degeneration and a quieter node-a source (attempt 5
       in runs/bandwidth.rst). Still open, see signoff/pending.
     - row bandwidth at every corner, extracted
   * - 16
     - The search raises done on an out-of-range result.
     - costs test coverage
     - A check trial at the found code, and out_of_range with done when the
       check step at code 0 is still high or when the search ends at code 15.
     - row logic_bench (dies beyond the range on both sides); trim_search's
       unit test
   * - 17
     - `make` alone built only the co-simulation image.
     - blocks the README's main command
     - rtl/Makefile.inc is included after the target all.
     - .ci/run runs `make` in its clean clone
   * - 18
     - The bias replica loop's stability was claimed but not measured.
     - costs sign-off
     - The bias bench steps 1 uA into vbst and measures the overshoot.
     - row bias_loop of atrgc13_own at every corner
   * - 19
     - The README claimed 68 dBohm over supply and temperature, which no run
       showed.
     - costs trust
     - The README states only what a named run shows.
     - zt_held

Review of the revised plan
--------------------------

The changes above (array legs, R1, node-a degeneration, the zero in cs2, the
tester threshold) were read by one reviewer who had no part in them, from the
specification and a note of the changes alone.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - With the gates at d, every leg that is off hangs its rsil from node a.
       At code 15 the off legs put about 60 fF and 218 uS on a at 700 MHz
       (worst-case resistors, 125 C), a loss of about 1 dB by hand.
     - blocks bandwidth
     - None in this round. The whole macro lost 5.5% of bandwidth at code 15
       against rhigh-only legs. Compensating in a later stage instead would
       let the search at hot corners pick a lower feedback resistance, which
       raises noise.
     - row bandwidth; runs/bandwidth.rst
   * - 21
     - The range is 3.15 dB up and 2.59 dB down by hand, wider up than the
       plan's 3.0 dB.
     - costs margin
     - None. The array alone already has only 2.19 to 2.45 dB down at the cold
       skewed corners, so the range cannot be narrowed without larger gates
       on d.
     - rows trim_range, array_range_up, array_range_down
   * - 22
     - The zero in cs2 lifts the response at 1 to 2 GHz, where most of the
       noise sits, and figures at code 8 hide the noise at the found code.
     - costs margin
     - The trim bench reports noise at the found code. The zero is 0.5 pF
       rather than the 0.7 pF that gave 373 nA at tt, 125 C.
     - row noise at slow_hot; noise_na at the hot crossings

Review of the drawn core
------------------------

The landed design with rgc_input, interstage and trim_array drawn was read and
simulated by three reviewers who had no part in it (bandwidth node by node on
the extracted netlist at slow_hot, the layout, and the benches and documents).
The findings on the circuit and layout are below. Those on the benches, tests,
faults and documents are taken up next, on the design these changes leave.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Open trim legs hung their rsil and wiring on a: 740 fF on a at code 15
       (slow_hot, 10 MHz, extracted), and 314 MHz that rose to 681 MHz with
       the open legs disconnected.
     - blocks bandwidth
     - A gate between each leg's rhigh part (at a) and rsil part (at d), legs 2
       and 1 with narrow rhigh segments, and a capacitor across each part of
       every switched leg.
     - row bandwidth at every corner and code, extracted; the trim bench's
       a_ff_10mhz and a_ff_300mhz at codes 0 and 15
   * - 24
     - The inter-stage loop gain was 13.1 dB, held down by R4.
     - blocks bandwidth
     - M4 works into a degenerated NMOS sink fed from the bias block with its
       gate line filtered at 0.8 MHz. The loop gain is 21 dB.
     - the trim bench's loop_gain_db, loop_crossover_mhz and
       phase_margin_deg at codes 0 and 15; rows peaking and overshoot
   * - 25
     - The array's leg ends ran beside d for up to 195 um, and its impedance
       at code 15 fell from 2581 to 2197 ohm at 510 MHz.
     - blocks bandwidth
     - The array is redrawn in two groups, rhigh at a and rsil at d, with the
       gates between and no a-side net beside a d-side net outside the gates
       and the fixed leg's joint. Its impedance at code 15 fell 3% by 500 MHz on
       the redraw before the leg capacitors (a scratch deck of the extracted array).
     - LVS and the trim_array rows; the bandwidth row
   * - 26
     - About 250 fF of resistor body sat up to 210 um from the only four
       ptaps.
     - costs robustness
     - ptap strips along both resistor groups of the array and beside the
       resistors of the inter-stage.
     - DRC and LVS of trim_array and interstage
   * - 27
     - A general transistor-row generator and a one-channel router in the
       layout script pulled every net to one channel.
     - costs clarity and bandwidth
     - One short script a block (layout/rgc_input.py, interstage.py,
       trim_array.py on shared primitives in layout/kit.py), each net's path
       chosen for it. The input stage's wiring on in, a and g2 fell from 58,
       39 and 44 fF to 36, 21 and 23 fF.
     - DRC and LVS of the three blocks; rgc_input's input-impedance row

Review of the revision after the drawn core
-------------------------------------------

The plan's revision after the drawn core was read by one reviewer who had no
part in it, before any of it was built.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A gate at each end of a leg doubles the gate resistance, which takes
       the range down at sf, 1.08 V, -40 C to about 1.9 dB, or needs gates
       twice as wide.
     - blocks trim range or bandwidth
     - One gate a leg, between its two parts. The gates keep their size,
       because wider ones cost 13% of the bandwidth.
     - rows trim_range and array_range_down (still open)
   * - 29
     - At ss, 1.08 V, -40 C and the 25 uA test current d sits near 0.40 V,
       about what a sink with 0.2 V of degeneration needs, and the buffer
       sink loses about 75 mV at slow_hot once cs2 stops following the
       supply.
     - blocks the trim search and the pulse
     - The sink's degeneration is 0.12 V, and the output follower works into
       an rsil load instead of a mirrored sink.
     - rows load_sink_headroom and load_sink_headroom_test of atrgc13_own;
       level_out_test in the op record
   * - 30
     - Without R4 the damping falls at fast_cold, code 0, and cs2's zero adds
       about 1 dB near 1.3 GHz.
     - blocks peaking and overshoot
     - Capacitors across each part of every switched leg damp the low codes.
       cs2's zero is 1.2 pF, sized with them.
     - rows peaking and overshoot at every corner and code; phase_margin_deg
       of the trim bench
   * - 31
     - Raising I1 R1 for M2 at fs, 1.08 V, 125 C takes the input sink at ss,
       1.08 V, -40 C below 50 mV.
     - blocks m2_headroom
     - R1 from 435 to 456 Ohm and M4 at 5.7 uA/um leave 64 mV for M2 and
       63 mV for the input sink.
     - rows m2_headroom, m2_headroom_test, input_sink_headroom and
       input_sink_headroom_test of atrgc13_own
   * - 32
     - The degenerated sink has about twice R4's noise power, so tt, 1.2 V,
       125 C would read about 358 nA.
     - blocks noise at a crossing
     - The sink's gate is filtered at 0.8 MHz. The noise shares of a scratch run
       on the schematic during the design put the sink at about 60 nA of 334 nA
       at slow_hot.
     - row noise at slow_hot; noise_na at the hot crossings
       (runs/crossings.txt)

Review of the built revision
----------------------------

The circuit that implements the revision (sizes, the departures from the plan
and its schematic figures, in a change note) was read with the specification
and the plan by one reviewer who had no part in it, by hand calculation, while
the blocks were being redrawn.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - slow_hot, code 15 read 691 MHz on the schematic without wire loads, so
       the extracted core would miss 700 MHz.
     - blocks bandwidth
     - Capacitors across each part of every switched leg, the fixed leg's
       2 fF removed and cs2's zero at 1.2 pF (bandwidth attempts 7 to 9).
       Moving gain from the array into cs2 gained 1% for 12 nA of noise and
       was not kept.
     - row bandwidth, extracted; runs/bandwidth.rst
   * - 34
     - The array alone gives 2.20 dB down at sf, 1.08 V, -40 C, because each
       gate is about 30% of its leg there. A unit of 0.075 of the fixed leg
       with code 9 as the untrimmed code would give 2.75 dB.
     - blocks array_range_down
     - None. The search starts from code 8 in the logic, the model and the
       tester, and more rsil units would load d. The macro's trim_range row
       holds at the four corners.
     - row trim_range; own row array_range_down (open)
   * - 35
     - The held transimpedance read 69.19 dBohm at ff, 1.32 V, -40 C with
       high resistors, because the search ended 0.25 dB over 68 and a held
       code rises about 0.55 dB from 1.2 to 1.32 V.
     - blocks zt_held
     - The tester's threshold is 53.8 mV. The resistor load of the follower
       and cs1's channel-length modulation remain the largest supply terms.
     - own rows zt_held and zt_held_mismatch
   * - 36
     - ff, 1.08 V, 125 C with low resistors sits about 3 dB under 68 dBohm at
       code 8, so code 15 leaves little above 67 dBohm.
     - costs margin
     - None beyond the threshold. The crossing run reports the found code and
       the held value there.
     - runs/crossings.rst; own row zt_held
   * - 37
     - Noise at the hot crossings was not reported; by scaling, tt, 1.2 V,
       125 C would read 340 to 360 nA.
     - costs margin
     - The crossing run reports noise at every crossing. The booster's
       current was not raised.
     - runs/crossings.rst; row noise at slow_hot
   * - 38
     - Code 0 at slow_cold peaked by 0.80 dB with 63 degrees of phase margin,
       and the fixed leg's 2 fF did nothing (its zero near 38 GHz).
     - costs margin
     - The leg capacitors damp the low codes; the 2 fF is gone.
     - rows peaking and overshoot; phase_margin_deg of the trim bench
   * - 39
     - out sits 0.21 to 0.25 V above vss at slow_hot and near 0.15 V during
       the test step, and the follower's current follows the supply.
     - minor
     - out's level at rest and at the test current is in the
       operating-point record.
     - doc/operating_point.txt (level_out, out at 25 uA)

Review of the drawn core: benches, tests, faults and documents
--------------------------------------------------------------

The same reading of the drawn core found the following in the benches, tests,
faults and documents. They were taken up on the design that closed the
bandwidth and the noise at the top of the supply.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - The search's unit test checked with ``if (!condition)``, so an unknown
       value passed, and an unknown code that cleared before the search ended
       went unseen.
     - lets a broken search pass
     - Every check compares with ``!== 1'b1``, the wait for done and the
       sequence checks fail on unknown values, and the window reset counts a
       change to or from x.
     - make test-rtl in make test; fault search_code_unknown of atrgc13
       (the search starts from 4'b1xxx), caught by that test
   * - 46
     - The measurement windows of the benches met no known waveform. The bias
       bench's loop overshoot read zero or negative when vbst settled from
       the other side, the trim bench's overshoot took only the minimum, so a
       rising response read 0%, and a rejected search still scored
       zt_trimmed.
     - lets a wrong figure pass
     - The measurement blocks of main, overload, bias and trim are includes
       that the benches and known-answer decks in tests/cases run alike. Each
       overshoot is taken in the step's own direction. A rejected search
       leaves zt_trimmed (and a rejected production search zt_held)
       unprinted, so its row fails.
     - tests/test_known_answers.py in make test (one-pole and second-order
       networks, pulses of both signs, a factor of 2, missing vectors that
       must fail); tests/test_trim_measure.py
   * - 47
     - The input stage's bench held vbst with a behavioural loop at the
       typical I1 R1, fed nsnk and psrc from ideal sources and held a with an
       ideal buffer.
     - breaks the rule on ideal parts
     - The bias block feeds the bias lines from the 20 uA reference, and a is
       loaded by the drawn inter-stage and array at code 15 (the highest
       input impedance of codes 0, 8 and 15) with cs1 on d. The worst figure
       rose from 105.7 to 117.2 ohm at slow_hot.
     - row input_impedance of rgc_input at typ, slow_hot and fast_cold
   * - 48
     - The booster's planted faults no longer applied, so the booster had no
       fault that a check caught. The circuit fault on the model left the
       model's figures unmoved, and the datasheet and pending list made claims
       that the runs contradicted.
     - costs trust
     - rb_to_vss and rb_to_vdd are planted in layout/rgc_input.py, where the
       extracted netlist carries them. The circuit fault cs2_load_wide halves
       cs2's load resistance, which moves the model's POST_GAIN from 1.431 to
       0.750 in make check-model and fails the pulse_typical row. The datasheet
       is redrawn from the final design, and every sentence of README,
       datasheet, design notes and pending was read against the final CI run.
     - faults rb_to_vss and rb_to_vdd of rgc_input (row input_impedance);
       faults cs2_load_wide (row pulse_typical) and cs2_load_wide_model (make
       check-model) of atrgc13; README and datasheet against the final CI run

Review of the closed bandwidth
------------------------------

The design that closed the bandwidth was measured by one reviewer who had no
part in it at 125 C corners that the corners of the time did not hold, on the
extracted core, and its plan for noise and for a second input was read again
before anything was built. The findings on noise and on running the project:

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - Noise over the specification at the top of the supply when hot: 311 to
       316 nA at 1.08 V, 342 nA at tt, 1.2 V, and 344 to 363 nA at 1.32 V,
       while only slow_hot was held.
     - blocks noise
     - The corner typ_hot_high (tt, 1.32 V, 125 C) holds the noise row with
       slow_hot. The cause was found by device (runs/noise.rst): the gain
       after d rises 1.2 dB with the supply, so the search picks a lower code.
       Gain was moved ahead of cs1 (array units a third larger, cs1 halved,
       cs2 re-centred) and the input bias filters raised to 400 kOhm;
       341 nA at typ_hot_high and 343 nA at most at the crossings.
     - row noise at slow_hot and typ_hot_high; own row noise_hot_crossings of
       atrgc13_hot
   * - 41
     - Cloned into a folder whose name has capitals, the trim bench's search
       never started, because ngspice lowercased the image path in its .model
       line, and seven rows read "not measured".
     - blocks CI for a user
     - The trim bench and the curve generator copy the image into their run
       folder and name it without a path.
     - tests/test_cosim_folder.py in make test, which runs the search deck
       from build/CosimFolderCase; CI run in a folder with capitals
   * - 42
     - Margins were thin where the rows were met: 708 MHz at slow_hot, code 15,
       phase margin under 65 degrees at code 15, peaking 0.71 dB at ss,
       1.32 V, 125 C, and a model that read 18% to 27% low in bandwidth.
     - costs margin
     - Noise first, without chasing 770 MHz. The bandwidth at slow_hot,
       code 15, is 711 MHz and the phase margin at code 15 is 65.7 degrees or
       more. The peaking at slow_hot is 0.69 dB, within its 0.7 dB target.
       The model's bandwidth is left for the model's own round.
     - rows bandwidth, peaking and overshoot at five corners; the trim bench's
       phase_margin_deg; the model bench's bw_model_mhz and
       bw_transistors_mhz
   * - 43
     - The levers that the plan named could not reach 320 nA: M4's density
       takes M2's and the input sink's margin, its width loads a, and a larger
       array costs bandwidth that slow_hot lacked.
     - blocks the noise target
     - Budget by device at each corner's found code. Holding the gain after
       the array over the supply was tried in scratch decks (a sink under the
       follower, a cascode on cs1, an ideal rail) and not built; cs1's gate
       load on d paid for the larger array. 335 nA is missed by up to 8 nA at
       1.32 V, and 320 nA is out of reach on this input stage.
     - runs/noise.rst
   * - 44
     - A fast corner with best-case passives did not bound the hot noise: at
       1.32 V and 125 C typical passives read 360 to 363 nA against 352 to
       356 nA with best-case ones.
     - would let the noise row pass while the part misses
     - typ_hot_high has typical passives; ff at 1.32 V with typical passives
       and ss and tt with best-case ones are crossings of atrgc13_hot.
     - row noise at typ_hot_high; own row noise_hot_crossings
   * - 52
     - 1.02 dB peaking and 15.5% overshoot at code 15 with ss, worst-case
       passives, 1.32 V and 125 C, which no row held.
     - blocks peaking
     - cs2's zero at 1.0 pF, the follower 70 um into 1.0 kOhm.
     - own rows of atrgc13_hot at slow_hot_high

Review of the covered input's plan
----------------------------------

The plan of the covered second input was read by one reviewer who had no part
in it, and the plan was changed as below before anything was built. The
covered input is not built yet (signoff/pending, covered-input), so no run
covers these lines.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - The covered channel's DC current would come out of M2's current, so at
       slow_hot, code 15, M2 would keep 70 to 75 uA, its input impedance would
       rise about 1.3 times and the bandwidth would fall to about 645 MHz.
     - blocks bandwidth
     - Input-sink units at in, switched in with cover_en, carry the output's
       DC current, so M2 keeps its current in both modes.
     - not built yet; planned: bandwidth and margins with the covered input
       on, and the offset row in both modes
   * - 50
     - A one-pole copy at 30 MHz over-cancels a 100 ns tail by about 9%, and
       components of 10 ns or less by more than their size.
     - blocks the tail figure
     - The covered channel's corner near 150 MHz, and a tail of 3, 10, 30 and
       100 ns exponentials in the bench.
     - not built yet; planned: the tail rows at every corner
   * - 51
     - A mirror matched to the node-a source units leaves the covered
       common-gate device and its sink about 42 mV each at fs, 1.08 V, 125 C.
     - blocks the covered channel's headroom
     - The mirror at 1 uA/um or less with equal degeneration on both sides,
       inc biased like in, and the margins printed at rest and at 25 uA at
       both skews.
     - not built yet; planned: margin rows of the covered channel
