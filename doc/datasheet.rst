atrgc13 datasheet
=================

This datasheet describes the design of commit 31fd917, with R4 as the
inter-stage load, the gates at the d end of the trim legs and a mirrored
output sink. Its figures and curves are from runs of that design, named at
each. The design has since changed (README, "Results"), and this datasheet
has not been redrawn for it yet.

atrgc13 is a hard-macro optical front end for a pulsed time-of-flight receiver
on IHP SG13G2. It takes the current of an off-chip photodiode at a
regulated-cascode input, whose booster gate is coupled from the input through a
cap_cmim and biased through rhigh, so the input sits one gate-source drop below
the common-gate device even at 1.08 V. A shunt-feedback inter-stage sets the
transimpedance through a 4-bit trim array of rsil and rhigh units, and two
common-source stages and a source follower drive a 150 fF comparator input.
Every stage is DC-coupled. Production trim forces two DC test currents into the
input, reads the output step and picks the code with trim_search, a
successive-approximation block in SystemVerilog. The macro holds 68 dBohm after
one trim at 27 C and 1.2 V, and a larger photocurrent pulls the output down.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - photodiode current, sits 0.19 to 0.38 V above vss (operating point record, schematic)
   * - out
     - output
     - pulse output into a 150 fF comparator input, rests at 0.21 to 0.40 V
   * - iref
     - input
     - 20 uA bias reference, sunk from vdd
   * - t0 to t3
     - input
     - trim code at full swing, t3 the most significant bit
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

trim_search is delivered as RTL beside the macro.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - tester clock, 10 MHz
   * - rst_n
     - input
     - asynchronous reset, active low, sets code 8
   * - start
     - input
     - a rising edge starts a search, also during one
   * - step_high
     - input
     - tester comparator, high when the output step exceeds its threshold
   * - force_hi
     - output
     - asks the tester for 25 uA instead of 5 uA
   * - sample
     - output
     - one-cycle strobe for the tester's track-and-hold
   * - code[3:0]
     - output
     - trim code, to t3 to t0
   * - done
     - output
     - search finished, code and out_of_range valid
   * - out_of_range
     - output
     - the part cannot be trimmed and must be rejected

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - Photodiode (bench model)
     - 0.5 pF behind 50 Ohm, 100 fF pad
   * - Load
     - 150 fF
   * - Bias reference
     - 20 uA
   * - Production trim
     - 27 C, 1.2 V, 5 uA and 25 uA test currents, 54.9 mV threshold

Trim
----

The tester forces 5 uA and then 25 uA into in, holds each output level and
compares the step with 54.9 mV. trim_search decides one bit a trial, most
significant first, and keeps a bit whose step stays at or below the threshold.
A trial takes 33 clock cycles, 15 to settle at each current. After the fourth
trial a check trial measures the found code once more. done is then asserted
with out_of_range, which is set when the check step is still above the
threshold (the part lies above the range even at code 0) or when the search
kept every bit (code 15, the part may lie below the range). A whole search takes
165 cycles, 16.5 us at 10 MHz. The code is held until the next start or reset.

Results
-------

The figures below are from the CI run of commit 31fd917 on 2026-12-23, in a clean
clone with an empty HOME. In the models configuration atrgc13 the drawn core
(rgc_input, interstage, trim_array) is simulated from its extracted layout and
the other blocks from their schematics with estimated wire loads ("extracted
core"). Rows marked own belong to the configuration atrgc13_own, which
simulates every schematic at the four corners, the skewed corners at -40 C and
the crossings. Each value is the worst over the corners that the row names, and
the mismatch rows take 8 fixed seeds at typ. The README gives the same table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Corner
     - View
     - Run
   * - pulse_typical
     - 44.8 to 56.3 mV
     - 51.23 mV
     - typ
     - extracted core
     - CI 31fd917, atrgc13
   * - pulse
     - 44.8 to 56.3 mV
     - 53.06 mV
     - slow_hot
     - extracted core
     - CI 31fd917, atrgc13
   * - startup
     - 10 us or less
     - 6.51 us
     - slow_cold
     - extracted core
     - CI 31fd917, atrgc13
   * - power
     - 9.6 mW or less
     - 3.47 mW
     - typ
     - extracted core
     - CI 31fd917, atrgc13
   * - zt_trimmed
     - 67 to 69 dBohm
     - 68.12 to 68.34 dBohm
     - all four
     - extracted core
     - CI 31fd917, atrgc13
   * - zt_trimmed_mismatch
     - 67 to 69 dBohm
     - 68.04 to 68.40 dBohm
     - typ
     - extracted core
     - CI 31fd917, atrgc13
   * - trim_range
     - 2.4 dB or more
     - 2.78 dB
     - fast_cold
     - extracted core
     - CI 31fd917, atrgc13
   * - zt_untrimmed_spread
     - reported
     - 67.46 to 68.33 dBohm (mean less and plus 3 sigma)
     - typ
     - extracted core
     - CI 31fd917, atrgc13
   * - bandwidth
     - 700 MHz or more
     - 314 MHz, not met
     - slow_hot, code 15
     - extracted core
     - CI 31fd917, atrgc13
   * - peaking
     - 1.0 dB or less
     - 0.29 dB
     - slow_cold
     - extracted core
     - CI 31fd917, atrgc13
   * - overshoot
     - 15% or less
     - 7.7%
     - slow_cold
     - extracted core
     - CI 31fd917, atrgc13
   * - noise
     - 350 nA or less
     - 281 nA
     - slow_hot
     - extracted core
     - CI 31fd917, atrgc13
   * - noise_stretch
     - 250 nA or less
     - 281 nA, not met (stretch)
     - slow_hot
     - extracted core
     - CI 31fd917, atrgc13
   * - overload_recovery
     - 10 ns or less (stretch)
     - 7.85 ns
     - slow_cold
     - extracted core
     - CI 31fd917, atrgc13
   * - model_gain
     - 0.5 dB or less
     - 0.116 dB
     - fast_cold
     - model against extracted core
     - CI 31fd917, atrgc13
   * - logic_bench
     - 0 failures
     - 0 failed checks over 188 dies
     - none (RTL and model)
     - model
     - CI 31fd917, atrgc13
   * - logic_reset
     - 0 unknown outputs
     - 0
     - none (RTL)
     - RTL in Icarus
     - CI 31fd917, atrgc13
   * - flow_setup
     - 0 ns or more
     - 79.14 ns
     - slow and fast library corners, 5% derate
     - routed trim_search
     - CI 31fd917, atrgc13
   * - flow_hold
     - 0 ns or more
     - 0.168 ns
     - slow and fast library corners, 5% derate
     - routed trim_search
     - CI 31fd917, atrgc13
   * - flow_routing
     - 0 violations
     - 0
     - none
     - routed trim_search
     - CI 31fd917, atrgc13
   * - zt_held (own)
     - 67 to 69 dBohm
     - 67.11 to 69.03 dBohm, not met at ff, 1.32 V, -40 C, high resistors
     - 12 corners
     - schematic
     - CI 31fd917, atrgc13_own
   * - zt_held_mismatch (own)
     - 67 to 69 dBohm
     - 68.03 to 68.33 dBohm
     - typ
     - schematic
     - CI 31fd917, atrgc13_own
   * - m2_headroom, m2_headroom_test (own)
     - 50 mV or more
     - 62.1 mV, 62.6 mV at 25 uA
     - fs, 1.08 V, 125 C
     - schematic
     - CI 31fd917, atrgc13_own
   * - m4_headroom (own)
     - 50 mV or more
     - 181 mV
     - ff, 1.08 V, 125 C, low resistors
     - schematic
     - CI 31fd917, atrgc13_own
   * - bias_startup (own)
     - 2 us or less
     - 1.17 us
     - slow_hot
     - schematic
     - CI 31fd917, atrgc13_own
   * - bias_loop (own)
     - 10% or less
     - 2.4%
     - fast_cold
     - schematic
     - CI 31fd917, atrgc13_own
   * - offset (own)
     - 30 mV or less
     - 13.2 mV
     - typ
     - schematic
     - CI 31fd917, atrgc13_own
   * - array_range_up (own)
     - 2.4 dB or more
     - 2.50 dB
     - sf, 1.08 V, -40 C
     - schematic
     - CI 31fd917, atrgc13_own
   * - array_range_down (own)
     - 2.4 dB or more
     - 2.19 dB, not met
     - sf, 1.08 V, -40 C
     - schematic
     - CI 31fd917, atrgc13_own
   * - array_step, array_monotonic (own)
     - 0.6 dB or less, 0.1 dB or more
     - 0.507 dB, 0.242 dB
     - 12 corners
     - schematic
     - CI 31fd917, atrgc13_own
   * - array_step_mismatch, array_monotonic_mismatch (own)
     - 0.6 dB or less, 0.1 dB or more
     - 0.612 dB and 0.077 dB, not met
     - typ
     - schematic
     - CI 31fd917, atrgc13_own


The bandwidth at the found code, code 0 and code 15 is 699, 969 and 423 MHz at
typ, 509, 707 and 314 MHz at slow_hot, 699, 950 and 387 MHz at slow_cold, and
675, 1245 and 531 MHz at fast_cold. The bandwidth row is not met, and the
attempts so far are recorded in the bandwidth record under runs/. The own rows
that miss are listed with their reasons in signoff/pending.

The model bench prints the model's figures beside the transistors' at the code
that the model's own search finds. Only the midband gain is judged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Midband, model / transistors (dBohm)
     - -3 dB, model / transistors (MHz)
     - Noise, model / transistors (nA)
     - Rest level, model / transistors (V)
   * - typ
     - 10
     - 68.64 / 68.55
     - 656 / 616
     - 255 / 274
     - 0.317 / 0.329
   * - slow_hot
     - 9
     - 68.75 / 68.71
     - 476 / 501
     - 238 / 274
     - 0.256 / 0.262
   * - slow_cold
     - 9
     - 68.60 / 68.68
     - 673 / 687
     - 221 / 232
     - 0.251 / 0.236
   * - fast_cold
     - 12
     - 68.42 / 68.31
     - 810 / 675
     - 265 / 270
     - 0.371 / 0.396

The array equation with its loop term meets the inter-stage's measured
transimpedance within 0.033 dB at every code and corner (leg_law_error_db).

Real-number model
-----------------

model/atrgc13_model.sv is a SystemVerilog model of the macro at one corner,
written from the equations below. It runs unchanged in Icarus and Verilator,
and both give the same figures, because its noise comes from its own seeded
generator.

* The array's conductance at a code is G = G_fixed plus the conductance of every
  leg whose bit is clear.
* The inter-stage's transimpedance is Z_s = 1/(G (1 + G R_loop)), so its loop
  gain is 1/(G R_loop), and its closed-loop pole lies at GBW/Z_s.
* The photocurrent, with the white input noise N added, reaches node a through
  the input stage's current gain A_i and its pole.
* d falls by Z_s times that current after the stage pole, and out falls by
  A_post times that again from its rest level.
* The midband transimpedance is A_i A_post Z_s.

The model bench (bench model of the models configuration) takes every parameter
from runs of the blocks on their own at the same corner, never from the whole
macro. Each block is fed from its real source and loaded with its next stage.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run
   * - INPUT_GAIN, INPUT_POLE_HZ
     - current gain from in to a at 10 MHz, and its -3 dB point
     - rgc_input with bias, photodiode model at in, a held at the inter-stage's level
   * - FIXED_SIEMENS, LEG3_SIEMENS to LEG0_SIEMENS, LOOP_OHMS
     - the fixed leg's conductance, what each leg adds, and R_loop
     - interstage and trim_array at all 16 codes, loaded with cs1, fed through
       rgc_input's output capacitance and resistance; codes 15, 7, 11, 13, 14
       and 0 set the six parameters, and the largest difference over all codes
       is printed as leg_law_error_db
   * - STAGE_GBW_OHM_HZ
     - Z_s times the stage's -3 dB point at code 8
     - the same run
   * - POST_GAIN, REST_VOLTS
     - gain from d to out at 10 MHz, and out with no photocurrent
     - cs1, cs2 and out_buffer in a chain, driven from d's level through the
       inter-stage's output resistance, 150 fF at out
   * - NOISE_DENSITY
     - white input density with the power of rgc_input's noise at a and the
       inter-stage's input noise from 1 MHz to 2 GHz
     - the rgc_input and inter-stage runs

The bench then runs trim_search on the model with the tester's currents and
threshold, measures the model's midband transimpedance at the code it finds, its
-3 dB point and its noise, and simulates the whole macro at the same code. The
figure gain_error_db is the difference of the two midband values.

The model has no low-frequency doublet, so its DC step equals its midband value.
On the transistors the DC step reads 0.30 to 0.44 dB above the midband value,
and the blocks on their own show only -0.08 to 0.20 dB of it (model bench,
dc_over_midband figures, CI run of commit 31fd917). The model's search can so end one code above the
transistors' search.

Curves
------

The curves are drawn by benches/plot_datasheet.py (`make plots`) from the
extracted core, at commit 30780cb. Each picture names its run in its footnote.
The circuits have not changed since that commit.

.. figure:: transimpedance.png

   Transimpedance at codes 0, found and 15, at typ (solid) and slow_hot
   (dashed). The found code comes from the search on the transistors, 9 at typ
   and 8 at slow_hot. At the found code the -3 dB point is 699 MHz at typ and
   509 MHz at slow_hot, and code 15 reaches only 423 and 314 MHz.

.. figure:: pulse.png

   Output for a 20 uA, 5 ns photocurrent pulse with 200 ps edges at the found
   code, 51.2 mV at typ and 53.0 mV at slow_hot.

.. figure:: noise.png

   Input-referred noise current density at the found code. Integrated from
   1 MHz to 2 GHz it gives 286 nA at typ and 281 nA at slow_hot.

.. figure:: temperature.png

   Transimpedance at 10 MHz with code 9, found by a search at 27 C and 1.2 V on
   the typical process, held from -40 C to 125 C at three supplies. It reads
   68.12 to 68.20 dBohm at 1.2 V, 67.14 to 67.24 dBohm at 1.08 V and 68.87 to
   69.02 dBohm at 1.32 V, so the held code leaves the 67 to 69 dBohm window by
   0.02 dB at 1.32 V and 125 C.

.. figure:: trim_steps.png

   Transimpedance at 10 MHz against the code at the four corners, with the
   found code circled.

.. figure:: core_layout.png

   The drawn core: rgc_input, interstage and trim_array (layout/core.py,
   `make layout-png`).
