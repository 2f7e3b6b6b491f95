# atrgc13

atrgc13 is a hard-macro optical front end for a pulsed time-of-flight receiver on IHP SG13G2. A regulated-cascode input takes the photodiode current at low impedance, a shunt-feedback inter-stage sets the transimpedance through a 4-bit trim array, and two common-source stages and a source follower drive the pulse into a 150 fF comparator input. The production trim forces two DC test currents, reads the output step and picks the code with a successive-approximation search written in SystemVerilog, which runs against the transistors in ngspice through d_cosim.

Every block is transistors and the search runs in the loop. rgc_input, interstage and trim_array are drawn, and the main, trim, overload and model benches simulate their extracted netlists. A real-number model of the macro takes its parameters from runs of the blocks on their own and runs in Icarus and Verilator, and trim_search has a self-checking bench around the model, a reset test and a pass through the stock OpenROAD flow. The datasheet is [doc/datasheet.rst](doc/datasheet.rst). The trim array's legs mix rsil and rhigh, so a code held from a production trim at 27 C and 1.2 V reads 67.11 to 69.03 dBohm from -40 C to 125 C and 1.08 V to 1.32 V on the schematic (row zt_held of atrgc13_own, 12 corners and crossings), just over 69 dBohm at ff, 1.32 V, -40 C (CI run of commit 31fd917). The bandwidth row is not met. The table below gives what that CI run measured.

## Block diagram

```
                 iref (20 uA)
                     |
                   bias ---- vbst, nsnk, psrc
                     |
 photodiode -- in -> rgc_input --a--> interstage --d--> cs1 --x--> cs2 --y--> out_buffer --> out (150 fF)
                                        |     ^
                                        a     d
                                      trim_array <-- t[3:0] <-- trim_search (SystemVerilog)
```

| Block | Ports | Contents |
|---|---|---|
| atrgc13 | in out iref t0 t1 t2 t3 vdd vss | top level, instances only |
| rgc_input | in a vbst nsnk psrc vdd vss | M2 common gate, booster M1 with R1 (rsil), Cc (cap_cmim) and Rb (rhigh), input sink and node-a source of 10 units each (the source units with rhigh degeneration) with local bias filters, PMOS clamp on in |
| interstage | a d vdd vss | M4 PMOS common source with R4 (rsil); the trim array closes the loop from d to a |
| trim_array | a d t0 t1 t2 t3 vdd vss | fixed leg of 2 units and legs of 4, 8, 16 and 32 units (1/2 to 1/32 of a unit's conductance), each unit an rhigh and an rsil segment in series, a transmission gate at the d end of each switched leg, damping cap_cmim across the fixed leg |
| cs1 | d x vdd vss | PMOS common source at M4's density, NMOS diode load |
| cs2 | x y vdd vss | NMOS common source with rsil degeneration, a 0.5 pF cap_cmim across it, and rsil load |
| out_buffer | y out nsnk vdd vss | NMOS follower with a sink of 25 units |
| bias | iref vbst nsnk psrc vdd vss | mirrors from the 20 uA reference, replica of M1 with an rsil load that sets vbst, start-up |
| trim_search | clk rst_n start step_high force_hi sample code[3:0] done | search and code register, reset to code 8 |

The plan placed a follower (M3) inside the inter-stage loop. It was dropped, because M4's headroom then rested on NMOS and PMOS thresholds tracking (design notes, "Follower M3 inside the loop left M4 no headroom"). The trim array's units put 55% of their resistance in rsil and 45% in rhigh, which cancels the temperature coefficient (design notes, "Transimpedance fell 4.5 dB from -40 C to 125 C").

## Results

From the CI run of commit 31fd917 on 2026-12-23 in a clean clone beside the shared lock, with an empty HOME and a cleared environment (`.ci/run`, exit 0, 22 min 45 s wall and 133 CPU minutes on 8 cores). atrgc13 and atrgc13_own end in SIGNOFF OPEN, and interstage, rgc_input and trim_array in SIGNOFF PASS. In atrgc13 the drawn core (rgc_input, interstage, trim_array) is simulated from its extracted layout and the other blocks from their schematics with estimated wire loads ("extracted core" below). atrgc13_own simulates every block's schematic. Each value is the worst over the corners that the row names, and the mismatch rows take 8 fixed seeds at typ.

| Row | Limit | Value | Corner | View | Run |
|---|---|---|---|---|---|
| pulse_typical | 44.8 to 56.3 mV | 51.23 mV | typ | extracted core | CI 31fd917, atrgc13 |
| pulse | 44.8 to 56.3 mV | 53.06 mV | slow_hot | extracted core | CI 31fd917, atrgc13 |
| startup | 10 us or less | 6.51 us | slow_cold | extracted core | CI 31fd917, atrgc13 |
| power | 9.6 mW or less | 3.47 mW | typ | extracted core | CI 31fd917, atrgc13 |
| zt_trimmed | 67 to 69 dBohm | 68.12 to 68.34 dBohm | all four | extracted core | CI 31fd917, atrgc13 |
| zt_trimmed_mismatch | 67 to 69 dBohm | 68.04 to 68.40 dBohm | typ | extracted core | CI 31fd917, atrgc13 |
| trim_range | 2.4 dB or more | 2.78 dB | fast_cold | extracted core | CI 31fd917, atrgc13 |
| zt_untrimmed_spread | reported | 67.46 to 68.33 dBohm (mean less and plus 3 sigma) | typ | extracted core | CI 31fd917, atrgc13 |
| bandwidth | 700 MHz or more | 314 MHz, **not met** | slow_hot, code 15 | extracted core | CI 31fd917, atrgc13 |
| peaking | 1.0 dB or less | 0.29 dB | slow_cold | extracted core | CI 31fd917, atrgc13 |
| overshoot | 15% or less | 7.7% | slow_cold | extracted core | CI 31fd917, atrgc13 |
| noise | 350 nA or less | 281 nA | slow_hot | extracted core | CI 31fd917, atrgc13 |
| noise_stretch | 250 nA or less | 281 nA, **not met** (stretch) | slow_hot | extracted core | CI 31fd917, atrgc13 |
| overload_recovery | 10 ns or less (stretch) | 7.85 ns | slow_cold | extracted core | CI 31fd917, atrgc13 |
| model_gain | 0.5 dB or less | 0.116 dB | fast_cold | model against extracted core | CI 31fd917, atrgc13 |
| logic_bench | 0 failures | 0 failed checks over 188 dies | none (RTL and model) | model | CI 31fd917, atrgc13 |
| logic_reset | 0 unknown outputs | 0 | none (RTL) | RTL in Icarus | CI 31fd917, atrgc13 |
| flow_setup | 0 ns or more | 79.14 ns | slow and fast library corners, 5% derate | routed trim_search | CI 31fd917, atrgc13 |
| flow_hold | 0 ns or more | 0.168 ns | slow and fast library corners, 5% derate | routed trim_search | CI 31fd917, atrgc13 |
| flow_routing | 0 violations | 0 | none | routed trim_search | CI 31fd917, atrgc13 |
| zt_held (own) | 67 to 69 dBohm | 67.11 to 69.03 dBohm, **not met** at ff, 1.32 V, -40 C, high resistors | 12 corners | schematic | CI 31fd917, atrgc13_own |
| zt_held_mismatch (own) | 67 to 69 dBohm | 68.03 to 68.33 dBohm | typ | schematic | CI 31fd917, atrgc13_own |
| m2_headroom, m2_headroom_test (own) | 50 mV or more | 62.1 mV, 62.6 mV at 25 uA | fs, 1.08 V, 125 C | schematic | CI 31fd917, atrgc13_own |
| m4_headroom (own) | 50 mV or more | 181 mV | ff, 1.08 V, 125 C, low resistors | schematic | CI 31fd917, atrgc13_own |
| bias_startup (own) | 2 us or less | 1.17 us | slow_hot | schematic | CI 31fd917, atrgc13_own |
| bias_loop (own) | 10% or less | 2.4% | fast_cold | schematic | CI 31fd917, atrgc13_own |
| offset (own) | 30 mV or less | 13.2 mV | typ | schematic | CI 31fd917, atrgc13_own |
| array_range_up (own) | 2.4 dB or more | 2.50 dB | sf, 1.08 V, -40 C | schematic | CI 31fd917, atrgc13_own |
| array_range_down (own) | 2.4 dB or more | 2.19 dB, **not met** | sf, 1.08 V, -40 C | schematic | CI 31fd917, atrgc13_own |
| array_step, array_monotonic (own) | 0.6 dB or less, 0.1 dB or more | 0.507 dB, 0.242 dB | 12 corners | schematic | CI 31fd917, atrgc13_own |
| array_step_mismatch, array_monotonic_mismatch (own) | 0.6 dB or less, 0.1 dB or more | 0.612 dB and 0.077 dB, **not met** | typ | schematic | CI 31fd917, atrgc13_own |

The bandwidth at the found code, code 0 and code 15 is 699, 969 and 423 MHz at typ, 509, 707 and 314 MHz at slow_hot, 699, 950 and 387 MHz at slow_cold, and 675, 1245 and 531 MHz at fast_cold. On the schematic the worst was 503 MHz (slow_hot, code 15, runs/bandwidth.rst), so the drawn core costs about 40% at code 15. The own configuration runs at the four corners, the skewed corners at -40 C and the crossings. What misses is listed in signoff/pending, and the crossing record is runs/crossings.rst.

The planted faults cs2_rs_to_vdd (circuit, row pulse_typical), buffer_sink_on_psrc (circuit, row model_gain), trial_bit_inverted (logic, row logic_bench) and fixed_leg_open (layout, LVS of trim_array) were each caught in that run. rb_to_vss and rb_to_vdd are kept as not caught (tests/faults/misses.rst).

Some things are not judged by any row. bias, cs1, cs2 and out_buffer are not drawn, because the specification asks for the input stage, inter-stage and trim array only, and they carry estimated wire loads. atrgc13_own simulates the schematics of the drawn blocks, which carry none, because its rows are DC and 10 MHz figures and its op bench probes devices by their schematic names. Input noise at the hot crossings is recorded in runs/crossings.txt, and the design target of 330 nA is not met at every crossing there.

## Layout

rgc_input, interstage and trim_array are drawn from the kit's PCells by one KLayout script, layout/core.py, which writes build/{cell}.gds. Each block has its own analog configuration in signoff/, which runs KLayout DRC, Magic extraction and LVS, and then the rows of one bench on the extracted netlist at typ, slow_hot and fast_cold. The schematics of these three blocks no longer carry estimated wire loads. The models configuration atrgc13 names their layouts, so its main, trim, overload and model benches simulate the extracted core. The own configuration atrgc13_own simulates their schematics, because its rows are DC and 10 MHz figures and its op bench probes devices by their schematic names. The figures below are from the CI run of commit 31fd917.

| Block | Size (um) | Row | Limit | Worst, extracted | Corner |
|---|---|---|---|---|---|
| rgc_input | 113 x 125 | input impedance at 10 MHz | 130 ohm or less | 107.0 ohm | slow_hot |
| interstage | 14 x 100 | open-loop gain from a to d at 10 MHz | 13 dB or more | 13.87 dB | slow_hot |
| trim_array | 225 x 60 | largest step between adjacent codes | 0.6 dB or less | 0.499 dB | fast_cold |
| trim_array | | smallest step between adjacent codes | 0.1 dB or more | 0.266 dB | slow_hot |

The trim_array bench still prints the array's range up and down from code 8, which is not judged there (2.40 dB down at slow_hot, as on the schematic). The rgc_input bench holds its stand-in for vbst at 0.37 V of I1 R1, the bias block's level at typ. M1 and M2 share one row of 4 um fingers, interleaved in groups of 4 and 5 with dummies at both ends. Each node-a source unit has its degeneration resistor directly below it, in a row of rhigh strips with a shorted dummy at each end. The trim units sit in 65 columns, with the legs interleaved by the lowest set bit of the column number and dummies at both ends and in the middle. doc/core_layout.png shows the three blocks.

## Use

```
make          # the main bench (power-up, trim search, 20 uA pulses) at typ
make test     # own tests, then signoff run on each configuration in signoff/
```

`make layout` draws the three blocks into build/, and `make layout-png` redraws doc/core_layout.png. `make crossings` runs every bench at the crossings of atrgc13_own and rewrites runs/crossings.txt (outside CI, about 10 minutes on 5 cores). `make op-record` rewrites the operating-point record. `make plots` redraws the datasheet's curves in doc/ from the extracted core (outside CI, about 7 minutes on 2 cores). It needs matplotlib, which was installed here from PyPI (package matplotlib). `make logic` runs the logic bench and the reset test, and `make flow` takes trim_search through the stock OpenROAD flow into build/flow/.

The project needs the sign-off tool `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off; today the runs end in SIGNOFF OPEN, because the items in signoff/pending are open. It also needs ngspice 45 with d_cosim, Icarus Verilog 13, Verilator 5, KLayout, OpenROAD-flow-scripts under `FLOW_HOME`, and the IHP SG13G2 kit under `PDK_ROOT`.

## Files

- cells/: one subcircuit a file, with the reason for each size beside the device
- rtl/: trim_search and its d_cosim wrapper
- model/: the real-number model of the macro
- benches/: main, trim, overload, op and bias benches, the tester shared by main and trim, the trim array's own deck, one deck for each drawn block, the model bench and its harness, the logic bench and reset test, the flow script, the curve generator and the crossing script
- flow/: configuration and SDC of trim_search for the stock OpenROAD flow
- layout/: the layout script of the drawn blocks and the generator of their picture
- tests/: unit tests of the trim, model and flow benches' measurements, the Icarus unit test and co-simulation deck of the search, and the planted faults
- doc/: datasheet, design review, design notes, operating point and curves
- runs/: the bandwidth attempts and the crossing record
