atrgc13 datasheet
=================

atrgc13 is a hard-macro optical front end for a pulsed time-of-flight receiver
on IHP SG13G2. It takes the current of an off-chip photodiode at a
regulated-cascode input, whose booster gate is coupled from the input through a
cap_cmim and biased through rhigh, so the input sits one gate-source drop below
the common-gate device even at 1.08 V. A shunt-feedback inter-stage sets the
transimpedance through a 4-bit trim array of rsil and rhigh units, and two
common-source stages and a source follower drive a 150 fF comparator input.
Every stage is DC-coupled. Production trim forces two DC test currents into the
input, reads the output step and picks the code with trim_search, a
successive-approximation block in SystemVerilog. A larger photocurrent pulls
the output down.

In the CI run of commit b9ff417 the search trims the macro to 68.09 to 68.49
dBohm at the five corners, and the least bandwidth at any code is 710.8 MHz
(slow_hot, code 15), both on the extracted core. A code held from one
production trim at 27 C and 1.2 V reads 67.32 to 68.87 dBohm over the 12
corners and crossings of -40 to 125 C and 1.08 to 1.32 V, on the schematic
(row zt_held of atrgc13_own). The figures below name their runs.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - photodiode current, sits 0.29 to 0.44 V above vss (rgc_input bench
       at typ, slow_hot and fast_cold, CI b9ff417)
   * - out
     - output
     - pulse output into a 150 fF comparator input, rests at 0.29 to 0.55 V at
       the five corners (model bench, rest_transistors_v, CI b9ff417)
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
     - 27 C, 1.2 V, 5 uA and 25 uA test currents, 53.8 mV threshold

Trim
----

The tester forces 5 uA and then 25 uA into in, holds each output level and
compares the step with 53.8 mV. trim_search decides one bit a trial, most
significant first, and keeps a bit whose step stays at or below the threshold.
A trial takes 33 clock cycles, 15 to settle at each current. After the fourth
trial a check trial measures the found code once more. done is then asserted
with out_of_range, which is set when the check step is still above the
threshold (the part lies above the range even at code 0) or when the search
kept every bit (code 15, the part may lie below the range). A whole search
takes 165 cycles, 16.5 us at 10 MHz. The code is held until the next start or
reset.

Results
-------

The figures below are from the CI run of commit b9ff417 on 2026-12-24, in a
clean clone with an empty HOME. In the models configurations atrgc13 and
atrgc13_hot the drawn core (rgc_input, interstage, trim_array) is simulated
from its extracted layout and the other blocks from their schematics with
estimated wire loads ("extracted core"). Rows marked own belong to the
configurations atrgc13_own, which simulates every schematic at the four
corners, the skewed corners at -40 C and the crossings, and atrgc13_hot. Each
value is the worst over the corners that the row names, and the mismatch rows
take 8 fixed seeds at typ. The README gives the same table.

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
     - 52.89 mV
     - typ
     - extracted core
     - CI b9ff417, atrgc13
   * - pulse
     - 44.8 to 56.3 mV
     - 52.79 to 53.95 mV
     - all five
     - extracted core
     - CI b9ff417, atrgc13
   * - startup
     - 10 us or less
     - 4.81 us
     - slow_cold
     - extracted core
     - CI b9ff417, atrgc13
   * - power
     - 9.6 mW or less
     - 3.16 mW
     - typ
     - extracted core
     - CI b9ff417, atrgc13
   * - zt_trimmed
     - 67 to 69 dBohm
     - 68.09 to 68.49 dBohm
     - all five
     - extracted core
     - CI b9ff417, atrgc13
   * - zt_trimmed_mismatch
     - 67 to 69 dBohm
     - 67.73 to 68.34 dBohm
     - typ
     - extracted core
     - CI b9ff417, atrgc13
   * - trim_range
     - 2.4 dB or more
     - 2.76 dB
     - slow_cold
     - extracted core
     - CI b9ff417, atrgc13
   * - zt_untrimmed_spread
     - reported
     - 66.43 to 68.39 dBohm (mean less and plus 3 sigma)
     - typ
     - extracted core
     - CI b9ff417, atrgc13
   * - bandwidth
     - 700 MHz or more
     - 710.8 MHz
     - slow_hot, code 15
     - extracted core
     - CI b9ff417, atrgc13
   * - peaking
     - 1.0 dB or less
     - 0.69 dB
     - slow_hot, code 15
     - extracted core
     - CI b9ff417, atrgc13
   * - overshoot
     - 15% or less
     - 11.8%
     - slow_hot, code 15
     - extracted core
     - CI b9ff417, atrgc13
   * - noise
     - 350 nA or less
     - 339.5 nA (300.1 nA at slow_hot)
     - typ_hot_high
     - extracted core
     - CI b9ff417, atrgc13
   * - noise_stretch
     - 250 nA or less
     - 339.5 nA, **not met** (stretch)
     - typ_hot_high
     - extracted core
     - CI b9ff417, atrgc13
   * - overload_recovery
     - 10 ns or less (stretch)
     - 7.25 ns
     - slow_cold
     - extracted core
     - CI b9ff417, atrgc13
   * - model_gain
     - 0.5 dB or less
     - 0.10 dB
     - fast_cold
     - model against extracted core
     - CI b9ff417, atrgc13
   * - logic_bench
     - 0 failures
     - 0
     - none (RTL and model)
     - model
     - CI b9ff417, atrgc13
   * - logic_reset
     - 0 unknown outputs
     - 0
     - none (RTL)
     - RTL in Icarus
     - CI b9ff417, atrgc13
   * - flow_setup
     - 0 ns or more
     - 79.14 ns
     - slow and fast library corners, 5% derate
     - routed trim_search
     - CI b9ff417, atrgc13
   * - flow_hold
     - 0 ns or more
     - 0.168 ns
     - slow and fast library corners, 5% derate
     - routed trim_search
     - CI b9ff417, atrgc13
   * - flow_routing
     - 0 violations
     - 0
     - none
     - routed trim_search
     - CI b9ff417, atrgc13
   * - noise_hot_crossings (own)
     - 350 nA or less
     - 341.8 nA
     - ff, 1.32 V, 125 C (six 125 C crossings)
     - extracted core
     - CI b9ff417, atrgc13_hot
   * - bandwidth_hot_high, peaking_hot_high, overshoot_hot_high (own)
     - 700 MHz or more, 1.0 dB or less, 15% or less
     - 766.0 MHz, 0.88 dB, 14.1%
     - ss, worst-case passives, 1.32 V, 125 C, code 15
     - extracted core
     - CI b9ff417, atrgc13_hot
   * - zt_held (own)
     - 67 to 69 dBohm
     - 67.32 to 68.87 dBohm
     - 12 corners
     - schematic
     - CI b9ff417, atrgc13_own
   * - zt_held_mismatch (own)
     - 67 to 69 dBohm
     - 67.92 to 68.14 dBohm
     - typ
     - schematic
     - CI b9ff417, atrgc13_own
   * - m2_headroom, m2_headroom_test (own)
     - 50 mV or more
     - 63.7 mV, 61.4 mV at 25 uA
     - fs, 1.08 V, 125 C
     - schematic
     - CI b9ff417, atrgc13_own
   * - m4_headroom, m4_headroom_test (own)
     - 50 mV or more
     - 173 mV, 208 mV at 25 uA
     - ff, 1.08 V, 125 C, low resistors
     - schematic
     - CI b9ff417, atrgc13_own
   * - load_sink_headroom, load_sink_headroom_test (own)
     - 50 mV or more
     - 149 mV, 101 mV at 25 uA
     - slow_hot
     - schematic
     - CI b9ff417, atrgc13_own
   * - input_sink_headroom, input_sink_headroom_test (own)
     - 50 mV or more
     - 63.4 mV, 73.6 mV at 25 uA
     - slow_cold
     - schematic
     - CI b9ff417, atrgc13_own
   * - bias_startup (own)
     - 2 us or less
     - 1.17 us
     - slow_hot
     - schematic
     - CI b9ff417, atrgc13_own
   * - bias_loop (own)
     - 10% or less
     - 2.4%
     - fast_cold
     - schematic
     - CI b9ff417, atrgc13_own
   * - offset (own)
     - 30 mV or less
     - 15.7 mV
     - typ
     - schematic
     - CI b9ff417, atrgc13_own
   * - array_range_up (own)
     - 2.4 dB or more
     - 2.65 dB
     - sf, 1.08 V, -40 C
     - schematic
     - CI b9ff417, atrgc13_own
   * - array_range_down (own)
     - 2.4 dB or more
     - 2.28 dB, **not met**
     - sf, 1.08 V, -40 C
     - schematic
     - CI b9ff417, atrgc13_own
   * - array_step, array_monotonic (own)
     - 0.6 dB or less, 0.1 dB or more
     - 0.513 dB, 0.253 dB
     - 12 corners
     - schematic
     - CI b9ff417, atrgc13_own
   * - array_step_mismatch, array_monotonic_mismatch (own)
     - 0.6 dB or less, 0.1 dB or more
     - 0.502 dB, 0.273 dB
     - typ
     - schematic
     - CI b9ff417, atrgc13_own

The bandwidth at the found code, code 0 and code 15 is 851, 891 and 813 MHz at
typ, 722, 761 and 711 MHz at slow_hot, 753, 798 and 765 MHz at slow_cold, 939,
1032 and 916 MHz at fast_cold, and 831, 858 and 786 MHz at typ_hot_high
(trim bench, CI b9ff417). At slow_hot, code 15, the peaking (0.69 dB) and the
overshoot (11.8%) are within their design targets of 0.7 dB and 12%. With
slow transistors, worst-case passives, 1.32 V and 125 C they are 0.88 dB and
14.1% at code 15, within the limits and over the targets (own rows of
atrgc13_hot). The inter-stage's loop gain at 10 MHz is 20.8 to 21.6 dB, and
its phase margin 76.0 to 78.5 degrees at code 0 and 65.7 to 67.4 degrees at
code 15. The noise row is met with 10 nA to spare at tt, 1.32 V, 125 C, and
the stretch row of 250 nA is not met. The own row array_range_down is not
met: the array alone has 2.28 dB of range down with slow NMOS and fast PMOS at
1.08 V, -40 C, while the whole macro keeps the trim_range row at the five
corners (signoff/pending).

Real-number model
-----------------

model/atrgc13_model.sv is a SystemVerilog model of the macro at one corner,
written from the equations below. It runs unchanged in Icarus and Verilator,
and both give the same figures, because its noise comes from its own seeded
generator. With s the Laplace variable:

* The array's conductance at a code is G = G_fixed plus the conductance of
  every leg whose bit is clear.
* The current into a is A_i / (1 + s/w_i + (Q_i s/w_i)^2) times the
  photocurrent and the input noise.
* d falls by Z_s times that current, with
  1/Z_s = G (1 + G R_loop) + s C + s^2 K. C is the fixed leg's capacitance
  plus that of every leg that is on, and K = K_0 + K_1 G. The loop gain at
  midband is 1/(G R_loop).
* out falls from its rest level by A_post (1 + s/w_z) / ((1 + s/w_p)
  (1 + s/w_o + (Q_o s/w_o)^2)) times the fall of d. cs2's degeneration
  capacitor gives the zero and the pole above it.
* The input noise density is N (1 + (f/f_c)^2)^(1/2).
* The midband transimpedance is A_i A_post Z_s.

The model bench (bench model of atrgc13) takes every parameter from runs of
the blocks on their own at the same corner, never from the whole macro. Each
block is fed from its real source and loaded with its next stage, and the
poles, the array's capacitance and the noise shape are fitted to each block's
response from 10 MHz to 2 GHz. The typ values are generated into
model/atrgc13_typ.svh (make model-record), which the logic bench uses, and
make check-model fails when a block run at typ moves one of them by more than
1%.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run
     - typ
   * - INPUT_GAIN, INPUT_POLE_HZ, INPUT_Q
     - A_i at 10 MHz, and the pole pair fitted to the current into a
     - rgc_input with bias, photodiode model at in, a held at the
       inter-stage's level
     - 0.992, 1.10 GHz, 0.62
   * - FIXED_SIEMENS, LEG3_SIEMENS to LEG0_SIEMENS, LOOP_OHMS
     - the fixed leg's conductance, what each leg adds, and R_loop
     - interstage and trim_array at all 16 codes, loaded with cs1, fed through
       rgc_input's output capacitance and resistance; the largest difference
       of the law over all codes is printed as leg_law_error_db
     - 379, 173, 86.6, 43.3 and 21.5 uS, 282 Ohm
   * - STAGE_GBW_OHM_HZ, LEG3_FARADS to LEG0_FARADS, STAGE_S2_FARAD_SECONDS,
       STAGE_S2_SECONDS_SQUARED
     - 1/(2 pi C) of the fixed leg, the capacitance of each leg, K_0 and K_1
     - the same run, s and s^2 terms fitted at every code
     - 1.35 THz Ohm, 58.6, 26.0, 9.6 and 3.7 fF, 8.36e-24 F s, 2.67e-20 s^2
   * - POST_GAIN, POST_ZERO_HZ, POST_POLE_HZ, OUTPUT_POLE_HZ, OUTPUT_Q,
       REST_VOLTS
     - A_post at 10 MHz, the lift's zero and pole, the output pair, and out
       with no photocurrent
     - cs1, cs2 and out_buffer in a chain, driven from d's level through the
       inter-stage's output resistance, 150 fF at out
     - 1.427, 733 MHz, 909 MHz, 2.00 GHz, 0.79, 0.432 V
   * - NOISE_DENSITY, NOISE_CORNER_HZ
     - N and f_c, fitted to the noise of rgc_input at a, of the inter-stage at
       d and of the output stages at out, each referred to in through the
       model's transfer
     - the three runs above
     - 7.01 pA/sqrt(Hz), 664 MHz

The bench then runs trim_search on the model with the tester's currents and
threshold, measures the model's midband transimpedance at the code it finds,
its -3 dB point and its noise from 1 MHz to 2 GHz, and simulates the whole
macro at the same code. gain_error_db, the difference of the two midband
values, is the row model_gain. The ratios of bandwidth and noise are figures
with a design target of 10%; they hold it at every corner, the noise at
fast_cold by 0.4%.

.. list-table:: Model against the extracted core (model bench, CI b9ff417)
   :header-rows: 1

   * - Corner
     - Code
     - Midband, model / transistors (dBohm)
     - -3 dB, model / transistors (MHz)
     - Noise, model / transistors (nA)
     - Rest level, model / transistors (V)
   * - typ
     - 11
     - 68.58 / 68.57
     - 854 / 838, ratio 1.020
     - 294 / 277, ratio 1.060
     - 0.432 / 0.434
   * - slow_hot
     - 7
     - 68.39 / 68.39
     - 725 / 722, ratio 1.005
     - 294 / 300, ratio 0.979
     - 0.327 / 0.327
   * - slow_cold
     - 7
     - 68.58 / 68.49
     - 763 / 753, ratio 1.014
     - 223 / 223, ratio 0.999
     - 0.294 / 0.295
   * - fast_cold
     - 14
     - 68.19 / 68.09
     - 957 / 939, ratio 1.019
     - 291 / 265, ratio 1.096
     - 0.545 / 0.552
   * - typ_hot_high
     - 10
     - 68.59 / 68.55
     - 840 / 818, ratio 1.026
     - 345 / 330, ratio 1.045
     - 0.544 / 0.548

The array law meets the inter-stage's measured transimpedance within 0.005 dB
at every code and corner (leg_law_error_db). The model has no low-frequency
doublet, so its DC step equals its midband value. On the transistors the DC
step reads 0.08 to 0.48 dB above the midband value, and the blocks on their
own show -0.22 to -0.05 dB of it (dc_over_midband figures), so the model's
search can end one code away from the transistors' search (code 11 against 10
at typ, 10 against 9 at typ_hot_high).

Curves
------

The curves are drawn by benches/plot_datasheet.py (``make plots``) from the
extracted core at commit 18922f7. Each picture names its run in its footnote.
The codes are those of the search on the transistors.

.. figure:: transimpedance.png

   Transimpedance at codes 0, found and 15, at typ (solid) and slow_hot
   (dashed). The found code is 10 at typ and 7 at slow_hot. The -3 dB point is
   851, 891 and 813 MHz at the found code, code 0 and code 15 at typ, and 722,
   761 and 711 MHz at slow_hot.

.. figure:: pulse.png

   Output for a 20 uA, 5 ns photocurrent pulse with 200 ps edges at the found
   code, 52.89 mV at typ and 53.63 mV at slow_hot.

.. figure:: noise.png

   Input-referred noise current density at the found code. Integrated from
   1 MHz to 2 GHz it gives 287 nA at typ and 300 nA at slow_hot.

.. figure:: temperature.png

   Transimpedance at 10 MHz with code 10, found by a search at 27 C and 1.2 V
   on the typical process, held from -40 C to 125 C at three supplies. It
   reads 68.10 to 68.35 dBohm at 1.2 V, 67.59 to 67.75 dBohm at 1.08 V and
   68.48 to 68.71 dBohm at 1.32 V.

.. figure:: trim_steps.png

   Transimpedance at 10 MHz against the code at the five corners, with the
   found code circled (10, 7, 7, 14 and 9 at typ, slow_hot, slow_cold,
   fast_cold and typ_hot_high).

.. figure:: core_layout.png

   The drawn core: rgc_input, interstage and trim_array (layout/core.py,
   ``make layout-png``).
