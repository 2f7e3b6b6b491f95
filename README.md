# atrgc13

atrgc13 is a hard-macro optical front end for a pulsed time-of-flight receiver on IHP SG13G2. A regulated-cascode input takes the photodiode current at low impedance, a shunt-feedback inter-stage sets the transimpedance through a 4-bit trim array, and two common-source stages and a source follower drive the pulse into a 150 fF comparator input. It holds 68 dBohm after production trim from 1.08 V to 1.32 V and -40 C to 125 C. The production trim forces two DC test currents, reads the output step and picks the code with a successive-approximation search written in SystemVerilog, which runs against the transistors in ngspice through d_cosim.

This is the first cut at the typical corner: every block is transistors, the search runs in the loop, and every transistor row of the specification has its bench. rgc_input, interstage and trim_array are drawn, and the other blocks are not yet.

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
| rgc_input | in a vbst nsnk psrc vdd vss | M2 common gate, booster M1 with R1 (rsil), Cc (cap_cmim) and Rb (rhigh), input sink and node-a source of 10 units each with local bias filters, PMOS clamp on in |
| interstage | a d vdd vss | M4 PMOS common source with R4 (rsil); the trim array closes the loop from d to a |
| trim_array | a d t0 t1 t2 t3 vdd vss | fixed rhigh leg and legs of 1, 2, 4 and 8 units of conductance, a transmission gate at the d end of each, damping cap_cmim across the fixed leg |
| cs1 | d x vdd vss | PMOS common source at M4's density, NMOS diode load |
| cs2 | x y vdd vss | NMOS common source with rsil degeneration and rsil load |
| out_buffer | y out nsnk vdd vss | NMOS follower with a sink of 25 units |
| bias | iref vbst nsnk psrc vdd vss | mirrors from the 20 uA reference, replica of M1 with an rsil copy of R1 that sets vbst, start-up |
| trim_search | clk rst_n start step_high force_hi sample code[3:0] done | search and code register, reset to code 8 |

The plan placed a follower (M3) inside the inter-stage loop. It was dropped, because M4's headroom then rested on NMOS and PMOS thresholds tracking (design notes, "Follower M3 inside the loop left M4 no headroom"). The trim array is built from rhigh rather than rsil for its lower capacitance.

## Results

Schematic with estimated wire loads, from the CI run of commit 6d4cc1b on 2026-12-22 in a clean clone (`.ci/run`, exit 0; atrgc13 ends in SIGNOFF OPEN, atrgc13_own in SIGNOFF PASS). Each value is the worst over the corners that the row names, and the mismatch rows take 8 fixed seeds.

| Row | Limit | Value | Corner | View | Run |
|---|---|---|---|---|---|
| pulse_typical | 44.8 to 56.3 mV | 49.53 mV | typ | schematic | CI, atrgc13 |
| pulse | 44.8 to 56.3 mV | 47.83 mV | slow_hot | schematic | CI, atrgc13 |
| startup | 10 us or less | 6.24 us | slow_cold | schematic | CI, atrgc13 |
| power | 9.6 mW or less | 3.48 mW | typ | schematic | CI, atrgc13 |
| zt_trimmed | 67 to 69 dBohm | 67.48 dBohm | slow_hot | schematic | CI, atrgc13 |
| zt_trimmed_mismatch | 67 to 69 dBohm | 67.49 dBohm | typ, sample 6 | schematic | CI, atrgc13 |
| trim_range | 2.4 dB or more | 3.04 dB | fast_cold | schematic | CI, atrgc13 |
| zt_untrimmed_spread | reported | 67.81 to 68.57 dBohm (mean less and plus 3 sigma), 66.03 to 70.45 over corners | typ | schematic | CI, atrgc13 |
| bandwidth | 700 MHz or more | 545 MHz, **not met** | slow_cold, code 15 | schematic | CI, atrgc13 |
| peaking | 1.0 dB or less | 0.009 dB | slow_cold | schematic | CI, atrgc13 |
| overshoot | 15% or less | 4.6% | slow_cold | schematic | CI, atrgc13 |
| noise | 350 nA or less | 324 nA | slow_hot | schematic | CI, atrgc13 |
| noise_stretch | 250 nA or less | 324 nA, **not met** (stretch) | slow_hot | schematic | CI, atrgc13 |
| overload_recovery | 10 ns or less (stretch) | 6.3 ns | slow_cold | schematic | CI, atrgc13 |
| m4_headroom (own) | 50 mV or more | 315 mV | slow_hot | schematic | CI, atrgc13_own |
| m2_headroom (own) | 50 mV or more | 75 mV | slow_hot | schematic | CI, atrgc13_own |
| bias_startup (own) | 2 us or less | 1.16 us | slow_hot | schematic | CI, atrgc13_own |
| array_range_up, array_range_down (own) | 2.4 dB or more | 2.96 dB, 2.48 dB | slow_n_fast_p_cold | schematic | CI, atrgc13_own |
| array_step (own) | 0.6 dB or less | 0.595 dB | fast_cold | schematic | CI, atrgc13_own |

The bandwidth at the found code misses at slow_hot (657 MHz at code 11), and code 15 misses at typ (678 MHz), slow_hot (574 MHz) and slow_cold (545 MHz). The own rows run at the four corners and at slow NMOS with fast PMOS and the reverse, both at 1.08 V and -40 C.

The model, the logic bench, the flow and the layout are not built yet, so their rows are open. signoff/pending lists every open item with its reason, the record "Bandwidth attempts" in runs/ gives the three attempts on the bandwidth row, and the operating-point record in doc/ holds the level table.

## Layout

rgc_input, interstage and trim_array are drawn from the kit's PCells by one KLayout script, layout/core.py, which writes build/{cell}.gds. Each block has its own analog configuration in signoff/, which runs KLayout DRC, Magic extraction and LVS, and then the rows of one bench on the extracted netlist at typ, slow_hot and fast_cold. The schematics of these three blocks no longer carry estimated wire loads. The models configuration atrgc13 still simulates their schematics, because it does not name their layouts yet.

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

`make layout` draws the three blocks into build/, and `make layout-png` redraws doc/core_layout.png. `make op-record` rewrites the operating-point record and `make plots` the curves in doc/ (it needs matplotlib).

The project needs the sign-off tool `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off; today the runs end in SIGNOFF OPEN, because the items in signoff/pending are open. It also needs ngspice 45 with d_cosim and Icarus Verilog 13, and the IHP SG13G2 kit under `PDK_ROOT`.

## Files

- cells/: one subcircuit a file, with the reason for each size beside the device
- rtl/: trim_search and its d_cosim wrapper
- benches/: main, trim, overload, op and bias benches, the tester shared by main and trim, the trim array's own deck, and one deck for each drawn block
- layout/: the layout script of the drawn blocks and the generator of their picture
- tests/: unit tests of the trim bench's measurements, the Icarus unit test and co-simulation deck of the search, and the planted faults
- doc/: design review, design notes, operating point and curves
