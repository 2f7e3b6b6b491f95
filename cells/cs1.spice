.subckt cs1 d x vdd vss
XMp x d vdd vdd sg13_lv_pmos w=44u l=0.13u ng=11 ; M4's density, 0.23 mA, half the gate load on d
XMn x x vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ; diode at 50 uA/um, gain about 1.4
XCw1 x vss cparasitic c=8f ; to cs2 gate
.ends
