.subckt cs1 d x vdd vss
XMp x d vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24 ; M4's density, 0.65 mA
XMn x x vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ; diode at 33 uA/um, gain about 1.3
XCw1 x vss cparasitic c=8f ; to cs2 gate
.ends
