Design notes
============

Each entry is a failure met while the first cut was built at the typical
corner, with its cause and the fix that went into the schematics.

Shared bias line closed a loop from output to input
---------------------------------------------------
The first chain peaked by 1 dB near 250 MHz although the input stage and the
inter-stage were each flat on their own. The output buffer's sink and the input
sink hung on one nsnk gate line, so the output swing reached the input sink
through the sink gates' overlap capacitance. We filtered nsnk and psrc locally
(100 kOhm rhigh and 1 pF cap_cmim) in rgc_input and out_buffer, and the chain
was then flat to within 0.1 dB up to the 3 dB point. The follower has since
lost its sink, and rgc_input's filters are 400 kOhm (below, "Noise over
350 nA at the top of the supply when hot").

Input sink and node-a source dominated the noise
------------------------------------------------
With 0.15 mA in the input sink and the node-a source, .noise gave 332 nA rms at
typ (1 MHz to 2 GHz), against 350 nA at slow_hot. Both are current sources
straight at signal nodes, and their noise grows with their current at the
gm/I that the headroom allows. We ran both at 80 uA (8 units of 10 uA) with M2
at 80 um, so M2 keeps about 1 uA/um, and the trim bench gave 281 nA at typ and
275 nA at slow_hot. The third bandwidth attempt raised them
to 100 uA and moved gain behind the array, and the trim bench then gave 331 nA
at typ and 323 nA at slow_hot.

Follower M3 inside the loop left M4 no headroom
-----------------------------------------------
M4's source-drain voltage was VSG4 - VGS3, a PMOS drop less an NMOS drop. With
slow NMOS and fast PMOS at -40 C that leaves about 0.02 V. We dropped M3 and
its sink. M4's drain closes the loop through the trim array directly, and d
sits at a's level, so M4's margin is VSG4 less its own VSDSAT. With R4 as the
load the operating-point record showed 353 mV at typ and 395 mV with slow NMOS
and fast PMOS, and with the current sink that replaced R4 it shows 347 mV and
387 mV.

rsil trim array loaded node a with 270 fF
-----------------------------------------
The array needs about 55 kOhm of legs for its range. In rsil (7 aF per ohm at
0.5 um width) that put 266 fF on node a and cut the bandwidth at code 8 from
870 MHz to 650 MHz. We build the legs from rhigh units, which have about 200
times less substrate capacitance per ohm. The switches then set the array's
capacitance (about 75 fF on a and 125 fF on d). rhigh's wider spread (plus or
minus 25%) and negative temperature coefficient move the untrimmed value more;
the search found code 1 at slow_cold and code 11 at slow_hot.

Damping capacitor cost bandwidth without a peak to damp
-------------------------------------------------------
A 30 fF cap_cmim across the fixed leg took the bandwidth at code 8 from 726 MHz
to 613 MHz, and the loop showed no peaking at any code at typ without it. The
damping cap went to the smallest cap_cmim (about 2 fF). It was later removed,
and capacitors across the switched legs damp the low codes instead ("Open legs
still loaded a and d").

Trim switches at slow_cold
--------------------------
A 32 um NMOS in the leg-8 gate left 2.60 dB of range down at slow_cold, because
the PMOS is off at a 0.45 V common mode and the NMOS has little overdrive. The
NMOS went to 48 um, with the PMOS a fifth of that. Once the legs were rhigh,
the second bandwidth attempt halved every gate, and the skewed corners then
set the PMOS at two thirds of the NMOS (below).

Booster bias from a plain replica
---------------------------------
A diode-connected replica finger carries 29% less current than M1, whose drain
sits 0.4 V higher, and a pure delta-VGS-over-rsil current let I1 R1 fall to
0.71 of typ at slow_cold. The bias block's replica has an rsil load of 24 times
R1, a loop that holds its tap at a reference drop, and an rhigh share in that
drop which flattens its temperature slope. I1 R1 stays within 0.255 V to
0.302 V over the four corners.

NMOS output conductance in the mirrors
--------------------------------------
A 5 um by 1 um NMOS unit gains about 50% of its current per volt of drain
voltage. The bias block cascodes its psrc mirror. The sink units in
rgc_input and out_buffer stay plain, so a sink unit at 0.6 V carries about
11.4 uA against the source unit's 10 uA. The difference flows through the trim
array and moves d about 10 mV from a at typ.

Comparator bridge gave an unknown code
--------------------------------------
In one mismatch sample the tester's step fell within 40 uV of the threshold,
the adc_bridge read its mid-band level as unknown, and the code register took
an unknown bit. The comparator's bridge now has no unknown band, as the
tester's latch always decides.

Icarus and ngspice traps in the search logic
--------------------------------------------
- ngspice stalls, with no error, when d_cosim cannot load its image, so the
  make targets depend on the image.
- Icarus 13 returned 1 from $isunknown on a concatenation of known values in
  the unit test. The outputs are gathered on one wire first.
- A ">" in an ngspice let line is read as an output redirect. The deck uses gt.

Bandwidth misses at code 15 and at the slow corners
---------------------------------------------------
The input pole, the inter-stage loop and the later stages sit within a factor
of two of each other, so the bandwidth at code 15 misses 700 MHz at typ, and
every code above about 8 misses at slow_hot and slow_cold. Three attempts are
recorded in "Bandwidth attempts" under runs/. The row stays open.

Replica no longer a whole copy of R1
------------------------------------
The third bandwidth attempt raised R1 from 300 Ohm to 365 Ohm for more booster
gain, while the bias block's replica load stayed at 24 strips of the old R1.
I1 R1 is then 1.22 times the replica's drop (0.32 V at typ) and still follows
the reference drop over the rsil sheet corners, but M1's drain sits 60 mV lower
than the replica's drain, so channel-length modulation no longer cancels
exactly (877 uA against 904 uA at typ).

Planted fault absorbed by the trim
----------------------------------
The first planted fault returned Rb to vss. With M1 off, M2's gate sits at vdd
and the input impedance rises to about 1/gm2, but the search still found
code 8 and the pulse stayed at 48.4 mV, so pulse_typical held. The trim hides
any slip that only moves the gain. That patch is kept with the faults not
caught, and the planted fault now returns Rb to vdd, which drives M1 fully on,
pulls M2's gate down and leaves no pulse.

Trim range with slow NMOS and fast PMOS
---------------------------------------
Running the array's own bench at the skewed corners gave only 2.18 dB down and
2.48 dB up at slow NMOS and fast PMOS, -40 C. The fast PMOS lifts the common
mode of a and d, where the slow NMOS gates have almost no overdrive and the
PMOS gates were a fifth of the NMOS width. The PMOS gates are now two thirds of
the NMOS width, which gives 2.48 dB down there, at the cost of 25 fF on d and
about 2% of bandwidth at code 15. The rows array_range_up and array_range_down
of atrgc13_own hold it at all six corners.

Start-up window ended at the search
-----------------------------------
The main bench took the output's final level at 5.9 us, just before the trim
search began at 6 us, so start-up could never read above 5.8 us, and a slow
tail was measured against a level that had not settled. The search now starts
at 12 us and the final level is taken at 11.9 us, so a miss of the 10 us row
reads as a number. slow_cold went from 4.77 us to 6.24 us with the same
circuit.

Transimpedance fell 4.5 dB from -40 C to 125 C
----------------------------------------------
With rhigh legs alone, code 8 at tt and 1.2 V gave 69.45, 67.74 and 64.94
dBohm at -40, 27 and 125 C, so one production trim could not hold 68 dBohm.
rhigh falls by 2300 ppm/K and the transistors take about 700 ppm/K more. The
plan allowed two cures, and we chose by runs of the whole macro at code 8
(scratch decks, AC at 10 MHz):

- Legs of series rhigh and rsil. At 55% rsil by resistance the same code gave
  67.71, 67.70 and 67.78 dBohm. rsil carries about 6.8 aF of substrate
  capacitance per ohm. With the rsil at the d end of each leg the bandwidth at
  code 15 fell 5.5% against rhigh legs, with the rsil at the a end 14%.
- An opposite coefficient in cs2's resistor ratio. This leaves the array's
  resistance free to fall at 125 C, so the search at a hot corner picks a
  lower feedback resistance, and the noise there rises with it (about 20 nA
  more at slow_hot by the noise shares).

We took the series legs. Every leg is a string of equal units, because legs
of different composition gave steps below 0.05 dB between codes 3 and 4 at
125 C. The fixed leg is 2 units and the switched legs 4, 8, 16 and 32.

M2 out of saturation with fast NMOS and slow PMOS when hot
----------------------------------------------------------
M2's drain-source voltage is I1 R1 + VGS2 - VSG4. With fast NMOS, slow PMOS,
1.08 V and 125 C it left 25 mV above saturation. R1 went from 365 Ohm to
435 Ohm, which gives 63 mV there and takes the input sink from 117 mV to
77 mV at ss, 1.08 V, -40 C. The op bench now also prints M2's margin at the
tester's 25 uA.

A held code reads 1.1 dB low at 1.08 V
--------------------------------------
The production search runs at 27 C and 1.2 V. At 1.08 V the same code gave
1.1 dB less at ss and 0.9 dB less at tt, and about 0.5 dB more at 1.32 V, so
zt_held read 66.84 dBohm at slow_hot and slow_cold. M4's current is set by
R4 and the level of a, which is vdd less VSG4, so it falls 17% from 1.2 V to
1.08 V, and cs1 and cs2 follow it. We moved the tester's threshold from
53.3 mV to 54.9 mV, which aims the trimmed value at 68.3 dBohm, and zt_held
then read 67.18 to 68.78 dBohm at the four corners. The margin at 1.08 V is
small. A current sink in place of R4 (bandwidth attempt 6) halves the supply
dependence at tt.

Node-a source was the largest noise term
----------------------------------------
At slow_hot the ten node-a source units gave 127 nA of 305 nA. Each unit now
has 8 kOhm of rhigh in its source (80 mV), and so do the bias block's psrc
diodes, which keeps the mirror ratio. The total at slow_hot fell by 13 nA, and
the source keeps 60 mV of margin with fast transistors at 1.08 V and 125 C.

Array range at the cold skewed corners
--------------------------------------
With the new legs the array alone gives 2.38 dB down at slow_cold and 2.19 dB
down with slow NMOS and fast PMOS at -40 C, against 2.4 dB. The
transmission gates lose drive there. Gates 1.5 times wider on legs 8 and 4
gave 2.46 and 2.32 dB, for 25 fF more on d, so we kept the gates as they were.
The whole macro keeps 2.79 dB or more down at the four corners (row
trim_range), and the own rows array_range_down stay listed in
signoff/pending.

Drawn core lost 40% of bandwidth at code 15
-------------------------------------------
With the drawn rgc_input, interstage and trim_array extracted, the bandwidth
at code 15 fell from 503 to 314 MHz at slow_hot and from 668 to 423 MHz at
typ, while code 0 lost under 10% (CI run of commit e1c0b30 against the trim
bench on the schematic). The array is 225 um long, so nodes a and d run its
whole length, and at code 15 every switched leg hangs its rsil from a through
its rhigh segments. Magic extracts 883 fF of wiring in the array, of which
346 fF sits on the floating resistor bodies and does not load the circuit.
A shorter array, with the gates at the middle of each leg so that an open leg
hangs from neither node, is the next step.

Extracted netlists ran twenty times slower
------------------------------------------
Each resistor body of the drawn core comes out of Magic as a floating node
with only capacitance on it. The trim search on the extracted core then took
14 minutes against 40 s on the schematic. `rshunt=1e12` in atrgc13's spice
options puts 1 TOhm from every node to ground and brought a 3 us slice of the
search from 104 s to 16 s.

Check trial rejected trimmable dies under noise
-----------------------------------------------
The first check trial set out_of_range whenever the step at the found code
still read high. In the logic bench of commit 1a8c88a, with the model's input
noise on, 14 of 64 dies were rejected at codes 1 to 14, because the check
re-reads a step that lies within about two sigma of the threshold. Every code
above 0 already read low in the trial that set its lowest bit, so a high check
step there is noise. out_of_range is now set only by a high check step at code
0 or by a search that ends at code 15, and the logic bench accepts either
reading only within four sigma of the threshold.

Model's array law missed code 0 by 0.26 dB
------------------------------------------
The first model took the inter-stage's transimpedance as 1/G, with the leg
conductances taken from codes 15, 7, 11, 13 and 14. Measured at all 16 codes
at slow_hot, code 0 read 0.26 dB below that law, and the error grew with every
leg switched on, because a lower feedback resistance lowers the loop gain. The
law is now 1/(G (1 + G R_loop)), with R_loop fitted so that code 0 also holds,
and the model bench prints the largest difference over all codes
(leg_law_error_db, 0.017 to 0.033 dB in the CI run of commit 31fd917).

R4 held the inter-stage's loop gain at 13 dB
--------------------------------------------
With R4 (1.36 kOhm rsil) as M4's load, the loop gain from d round the array
to d was 13.1 dB at 10 MHz on the extracted core (slow_hot, code 15), and
making R4 AC-open in a scratch deck took the bandwidth from 314 to 482 MHz.
M4 now works into an NMOS sink of 40 um by 0.5 um degenerated by 300 Ohm of
rsil, a tenth of whose current is set in the bias block by four source units
into a diode with ten times the degeneration. Its gate line is filtered at
0.8 MHz. The loop gain is 21 dB, M4 runs at 0.4 mA, and the sink keeps more
than 100 mV of margin at ss, 1.08 V, -40 C at the 25 uA test current. M4's
current no longer follows the supply, which took the spread of a held code
from 1.6 dB to 1.1 dB between 1.08 V and 1.32 V.

I1 R1 raised instead of tracking VSG4 - VGS2
--------------------------------------------
Without R4, a sits a fixed VSG4 below vdd, and M2's margin with fast NMOS and
slow PMOS at 1.08 V and 125 C fell to 37 mV with M4 at 0.5 mA and 53 mV at
0.4 mA. We kept 0.4 mA and raised R1 from 435 to
456 Ohm, which gave 64 mV there (61 mV at the test current) and left the input
sink 63 mV at ss, 1.08 V, -40 C, both above the 60 mV target. Making I1 R1
track VSG4 - VGS2 through the replica would have needed a PMOS and an NMOS
drop in the reference chain of the bias block, so it was not built while the
plain change held both margins at every corner and crossing.

Mirrored buffer sink left saturation during the test step
---------------------------------------------------------
With cs2's current fixed by M4's sink, y no longer rises with the supply. At
slow_hot out sat 0.21 to 0.25 V above vss and fell another 80 mV during the
25 uA test step, while the buffer's sink units (mirrored from the 5 um by 1 um
nsnk diode) need about 0.19 V, so the sink kept 24 mV at rest and -52 mV at the
step. A mirror unit keeps the diode's VDSAT whatever its size. The follower now
works into rsil to vss, which needs no headroom (1.3 kOhm and 100 um at the
time, 1.0 kOhm and 70 um since the note on peaking at the top of the supply).
Its gain follows its current, which adds about 0.3 dB to the supply spread of
a held code and costs 3% of bandwidth.

Open legs still loaded a and d
------------------------------
With a gate between each leg's rhigh part and its rsil part, the schematic at
slow_hot gave 628 MHz at code 15 against 896 MHz with the switched legs
removed. The open legs' rhigh units put about 90 fF on a, because short wide
rhigh units carry most of their capacitance in their heads, and the open legs'
rsil parts load d with a distributed RC whose loss falls near the loop's
crossover. Three changes recovered most of it:

- Legs 2 and 1 take their rhigh part as two narrow segments each instead of 16
  and 32 units (+6% at code 15).
- Every switched leg has a cap_cmim across each of its two parts with 200 ps of
  time constant (265 ps since the units grew by a third). An open leg's rsil is
  then tied to d above a few hundred MHz, and the legs that are on damp the
  loop at code 0, where it peaked (1.09 dB at slow_cold on the extracted core
  without them).
- The fixed leg's 2 fF damping capacitor went, because its zero sat near
  38 GHz.

Mismatch rows compared sixteen arrays
-------------------------------------
The own trim_array bench built one array per code, so in a mismatch sample
each step between codes compared two arrays with their own draws, and the
largest step read 0.61 to 0.80 dB and the smallest down to 0.077 dB, depending
on the draw (rhigh draws about 2.2% a device in this kit, whatever its size).
On a die one array is switched, so a step depends only on the leg that
changes. The bench now steps one array through the codes by a DC sweep of its
bit lines, and 8 samples at typ give a largest step of 0.478 to 0.490 dB and a
smallest of 0.269 to 0.275 dB. We chose between unit shapes with the old bench
(one rhigh segment a leg, units of 1.5 um by 0.5 um, units of 3 um by 1.15 um)
and kept the units of 3 um by 1.15 um in the fixed leg and legs 8 and 4, which
cost under 1% of bandwidth against one segment a leg. The units are now 2.28 um
by 1.15 um, a third more resistance at the same length.

Wider gates bought the array's range with bandwidth
---------------------------------------------------
With slow NMOS and fast PMOS at 1.08 V and -40 C the array alone gave 2.20 dB
down from code 8 (2.28 dB since the units grew). NMOS gates 1.5 times and PMOS
gates 3 times as wide gave 2.42 dB, but their inner junctions hang on a through
each open leg's rhigh part and cost 13% of the bandwidth at slow_hot, code 15.
The gates keep their size, and the own row array_range_down stays open.

A held code read 69.2 dBohm at ff, 1.32 V, -40 C
------------------------------------------------
With the tester's threshold at 54.9 mV the held transimpedance read 67.50 to
69.19 dBohm over the own configuration's twelve corners on the schematic,
because the search now ends nearer its threshold (the DC step and the
10 MHz value differ by 0.2 dB or less). The threshold is 53.8 mV, which gave
67.20 to 68.84 dBohm in scratch runs and 67.16 to 68.71 dBohm in the own
configuration's row (CI run of commit e5e4b4f).

The follower in the loop does not fit at 1.08 V
-----------------------------------------------
A follower from M4's drain to d would take the array's d side and cs1 off
M4, but keeping d at a's level leaves M4 VSG4 - VGS3, about 0.1 V, as the
first cut found. With an NMOS follower, M4 needs d about 0.25 V below a,
which drives 100 to 180 uA (code dependent) through the array into M2's
100 uA. A PMOS follower puts M4's drain a VSG below a, about -0.1 V at ss,
1.08 V, -40 C. Neither was built.

Noise over 350 nA at the top of the supply when hot
---------------------------------------------------
At tt, 1.32 V, 125 C the extracted core read 361 nA at the found code 8,
against 342 nA at 1.2 V and code 9 (noise bench, runs/noise.rst). At one code
the supply moved the noise by only 4%. The code moved, because the gain from d
to out rose 1.2 dB at 10 MHz and 1.35 dB for the test step from 1.08 V to
1.32 V: cs1's channel-length modulation raises its current and x, cs2's current
follows x, and the follower's current follows out, which hangs from vdd through
cs2's load. A gain after the array that holds over the supply would keep the
code, but every way to hold it that we tried cost more than it gave (a sink
under the follower added 46 nA of its own, a cascode on cs1 took 4% of the
bandwidth at slow_hot, and a rail for cs2's load must sit below 1.08 V with its
noise straight on y). We moved gain ahead of cs1 instead. cs1's gate held about
10% of the bandwidth at slow_hot and code 15, so cs1 is half as wide and the
array's units are a third larger, and cs2's load is lower in proportion. The
input sink's and the node-a source's gate filters went from 100 kOhm to
400 kOhm, because their resistors' noise reached in below the filter corner.
The larger units also raised the array's own range down at sf, 1.08 V, -40 C
from 2.20 to 2.28 dB, because each gate is now a smaller share of its leg.
The record is runs/noise.rst.

The test step moved cs2's gain
------------------------------
With the array a third larger, the 20 uA test step swings x a third further,
and cs2's gain at the upper test current read 7.5% above its gain at rest.
The search then read a DC step 0.5 to 0.65 dB above the 10 MHz value and ended
low (67.52 dBohm at fast_cold). cs2 now has 162 Ohm of degeneration at 20 um,
and its zero capacitor went to 1.1 pF to keep the peaking where it was. The
difference is then 0.11 to 0.51 dB and the trimmed value 68.03 to 68.19 dBohm
at the five corners (CI run of commit f4afac7).

Codes with legs 2 and 1 both on peak most
-----------------------------------------
With legs 2 and 1 on (codes 0, 4, 8 and 12) the response peaks about 0.3 dB
more than at the codes beside them, and the noise at the found code is then up
to 4% higher. Those legs' rsil parts are distributed lines (leg 1's is about
20 kOhm with 130 fF of body capacitance). Capacitors three times larger across
the rsil parts of legs 2 and 1 damp it, at the cost of 3% of the bandwidth at
slow_hot and code 15 (scratch runs on the extracted core), so the capacitors
were kept at their size.

Co-simulation path lowercased by ngspice
----------------------------------------
From a clone in a folder whose name has capitals, the trim bench's search never
started: ngspice lowercases a .model line, so d_cosim looked for the image
under a lowercased path. The trim bench and the curve generator now copy the
image into their run folder and name it there without a path.

Model's post-array gain taken at a's level
------------------------------------------
After the noise round the model read 0.43 dB over the transistors at
typ_hot_high, against a 0.5 dB row. The model bench drove cs1, cs2 and the
follower at the level of d that the inter-stage and the array gave without the
input stage, which is a's level. In the macro the input sink draws more than
the node-a source at 1.32 V, the difference flows through the array, and d
sits about 20 mV above a, which lowers cs1's current and cs2's gain. The level
deck now holds the input stage, and the error is 0.10 dB or less at the five
corners (CI run of commit f4afac7).

Measurement blocks read wrong figures on known waveforms
--------------------------------------------------------
The measurement blocks of the benches had only met the waveforms of this
design. Fed with known ones (tests/cases, known-answer decks) the old blocks
read wrong figures: the bias loop's overshoot came out at -100% for a falling
step of vbst, because it took the peak above the settled level whatever the
step's sign, the trim bench's overshoot read 0% for a rising response,
because it took only the minimum, and the main bench's settling window
assumed a falling pulse. Each block now takes the overshoot in the step's own
direction, and the benches and the known-answer decks include the same
measurement files. At the crossings of commit 185571d the bias loop's
overshoot still reads 0%, because vbst settles there from below without
passing its level.

Input-stage configuration could not judge schematic-only blocks
----------------------------------------------------------------
With the bias block and cs1 in the input-stage bench, the analog configuration
of rgc_input failed its rows, because an analog configuration simulates only
drawn cells and bias and cs1 have no layout. rgc_input's configuration became
a models configuration that takes rgc_input, interstage and trim_array from
their layouts and bias and cs1 from their schematics, and rgc_input's DRC, LVS
and extraction moved into the inter-stage's configuration. The real bias and
the next stage raised the worst input impedance from 105.7 to 117.2 Ohm at
slow_hot, against 130 Ohm (CI runs of commits f4afac7 and e439f81).

Model's bandwidth and noise strayed from the transistors
--------------------------------------------------------
The model took each block's pole from its -3 dB point and its noise as a
white density with the same power to 2 GHz. That left out the input stage's
Q, the array's capacitance that changes with the code, cs2's lift and the
output pair, and the noise that rises with frequency, so the model's
bandwidth read 8 to 30% under the transistors' and its noise 7 to 19% under
(CI run of commit f4afac7). The model bench now fits each block's whole
response from 10 MHz to 2 GHz: a pole pair for the input stage, the stage's
s and s^2 terms at every code, a zero and a pole for the lift and a pole pair
for the output, and a white part with a rising part for the noise. The ratios
of model to transistors are then 0.992 to 1.026 for the bandwidth and 0.975 to
1.096 for the noise at the five corners (CI run of commit e439f81).

Peaking and overshoot over the limits at ss, 1.32 V, 125 C
-----------------------------------------------------------
With slow transistors, worst-case passives, 1.32 V and 125 C the extracted
core peaked 1.02 dB at code 15 and overshot 15.5%, against 1.0 dB and 15%.
No corner of the time paired slow transistors with the top of the supply, so
the own row was added to atrgc13_hot first (corner slow_hot_high), where both
figures missed. cs2's lift was sized against the fall of d at slow_hot, and it
does not change with the supply: y over x reads 1.14 times its 10 MHz value
at 400 MHz at 1.08 V and at 1.32 V alike. What changes is ahead of it and
behind it. From 1.08 V to 1.32 V the booster's gm rises 6% and its output
conductance falls 14% (schematic operating point), so the input impedance at
10 MHz falls from 117 to 101 Ohm and d loses 0.07 dB at 400 MHz instead of
0.26 dB, and the follower's current, which hangs from y, rises by half. We
tried three changes in scratch decks on the extracted core, scoring the
peaking at ss, 1.32 V, 125 C against the bandwidth at slow_hot, code 15:

- A smaller zero capacitor alone (1.0 pF) gave 0.85 dB, 14.1% and 704 MHz.
- More or less degeneration (100 to 280 Ohm) with the capacitor and load
  re-centred gave 701 to 710 MHz at 0.93 dB, no better than the capacitor.
- A lighter output pole buys bandwidth near 700 MHz for little peaking at
  400 MHz. We tried a follower of 70 um into 1.0 kOhm with the 1.0 pF
  capacitor, and cs2's load raised to 562 Ohm to give back the follower's
  0.24 dB.

The last one was built. The trim bench then gave 0.88 dB and 14.1% at
slow_hot_high and 710.8 MHz at slow_hot, code 15 (CI run of commit b9ff417).
Before cs2's load was raised, the model's search at fast_cold ran out of
range at code 15. With ff and high resistors the production search now ends
one code higher, so the held value at 1.32 V and -40 C rose from 68.49 to
68.87 dBohm (runs/crossings.rst). The booster's supply dependence stays,
because its load and the input stage are drawn and hold the input impedance
row.

