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

Real-number model
-----------------

model/atrgc13_model.sv is a SystemVerilog model of the macro at one corner,
written from the equations below. It runs unchanged in Icarus and Verilator,
and both give the same figures, because its noise comes from its own seeded
generator.

* The array's conductance at a code is G = G_fixed plus the conductance of every
  leg whose bit is clear.
* The inter-stage's transimpedance is Z_s = 1/G, and its closed-loop pole lies
  at GBW/Z_s.
* The photocurrent, with the white input noise N added, reaches node a through
  the input stage's current gain A_i and its pole.
* d falls by Z_s times that current after the stage pole, and out falls by
  A_post times that again from its rest level.
* The midband transimpedance is A_i A_post / G.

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
   * - FIXED_SIEMENS, LEG3_SIEMENS to LEG0_SIEMENS
     - 1/Z_s with the fixed leg alone, and what each leg adds
     - interstage and trim_array at codes 15, 7, 11, 13 and 14, loaded with cs1,
       fed through rgc_input's output capacitance and resistance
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
On the transistors the DC step reads 0.24 to 0.44 dB above the midband value,
and the blocks on their own show only -0.08 to 0.20 dB of it (model bench,
dc_over_midband figures). The model's search can so end one code above the
transistors' search.
