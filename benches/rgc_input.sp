rgc_input input impedance at 10 MHz

Vdd vdd 0 {vdd}
Vss vss 0 0

* PHOTODIODE AND PAD
Iphoto 0 pd dc 0 ac 1
Cpd pd 0 0.5p
Rpd pd pad 50
Cpad pad 0 100f
Vsense pad in 0

* BIAS
* nsnk and psrc come from diodes of the bias block's units. vbst comes from a replica
* of one booster finger with 24 times R1, held by a bounded loop at 0.37 V of I1 R1,
* which the bias block gives at typ.
XMreplica replica vbst vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XRreplica vdd replica vss rsil w=2u l=3120u
Vdrop vdd target 0.37
Bloop vbst 0 v = max(0.2, min(0.9, 0.5 + 100*(v(replica) - v(target))))
XMsink1 nsnk nsnk vss vss sg13_lv_nmos w=5u l=1u ng=1
XMsink2 nsnk nsnk vss vss sg13_lv_nmos w=5u l=1u ng=1
Isink vdd nsnk 20u
XMsource1 psrc psrc vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMsource2 psrc psrc vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
Isource psrc vss 20u

* NODE A
* a is held one M4 source-gate drop below vdd, from a diode at M4's 7 uA/um, and
* Vhold carries the signal current.
XMlevel level level vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
Ilevel level vss 70u
Elevel hold 0 level 0 1
Vhold hold a 0

Xdut in a vbst nsnk psrc vdd vss rgc_input

.control
set num_threads=1
op
let level_in_mv = 1000*v(in)
let level_a_mv = 1000*v(a)
print level_in_mv level_a_mv
ac lin 1 10meg 10meg
let zin_ohm = mag(v(in)/i(vsense))
let current_gain = mag(i(vhold)/i(vsense))
print zin_ohm current_gain
.endc

.end
