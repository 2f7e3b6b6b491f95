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
     - the planted fault rb_to_vdd reruns pulse_typical only
   * - 9
     - M4's VSD is VSG4 - VGS3, which collapses with slow NMOS and fast PMOS at
       -40 C (about 0.04 V), and no CI corner skews the two.
     - blocks gain and bandwidth on skewed parts
     - M3 removed; M4's drain closes the loop through the array, so its margin
       no longer rests on NMOS and PMOS tracking.
     - rows m4_headroom and m2_headroom of the project's own configuration
       atrgc13_own (op bench at the four corners and both skewed corners at
       -40 C)
