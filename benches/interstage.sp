interstage open-loop gain from a to d at 10 MHz

Vdd vdd 0 {vdd}
Vss vss 0 0

* DEVICE UNDER TEST
* A 100 MOhm return from d holds a at d's level, as the trim array does in the macro,
* and leaves the loop open at 10 MHz.
Xdut a d nload vdd vss interstage
Rbias d a 100meg
Cdrive drive a 1u
Vdrive drive 0 dc 0 ac 1

* SINK LINE, AS THE BIAS BLOCK MAKES IT
Iload vdd nload 40u
XMload nload nload load_source vss sg13_lv_nmos w=4u l=0.5u ng=1
XRload load_source vss vss rsil w=0.5u l=214u

* LOAD, THE INPUT OF CS1
XMp x d vdd vdd sg13_lv_pmos w=84u l=0.13u ng=21
XMn x x vss vss sg13_lv_nmos w=10u l=0.13u ng=2

.control
set num_threads=1
op
let level_a_mv = 1000*v(a)
print level_a_mv
ac lin 1 10meg 10meg
let gain_db = vdb(d) - vdb(a)
print gain_db
.endc

.end
