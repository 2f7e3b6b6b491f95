rgc_input input impedance at 10 MHz

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u

* PHOTODIODE AND PAD
Iphoto 0 pd dc 0 ac 1
Cpd pd 0 0.5p
Rpd pd pad 50
Cpad pad 0 100f
Vsense pad in 0

* BIAS
Xbias iref vbst nsnk psrc nload vdd vss bias

* NEXT STAGE
* The array is held at code 15, which reads the highest impedance of codes 0,
* 8 and 15 at every corner. Vcarry carries the signal current into the stage.
Xdut in a vbst nsnk psrc vdd vss rgc_input
Vcarry a stage 0
Xinter stage d nload vdd vss interstage
Xtrim stage d vdd vdd vdd vdd vdd vss trim_array
Xcs1 d x vdd vss cs1

.control
set num_threads=1
op
let level_in_mv = 1000*v(in)
let level_a_mv = 1000*v(a)
print level_in_mv level_a_mv
ac lin 1 10meg 10meg
let zin_ohm = mag(v(in)/i(vsense))
let current_gain = mag(i(vcarry)/i(vsense))
print zin_ohm current_gain
.endc

.end
