.subckt cs1 d x vdd vss
XMp x d vdd vdd sg13_lv_pmos w=84u l=0.13u ng=21 ; M4's density, 0.48 mA
XMn x x vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; diode at 48 uA/um, gain about 1.4
XCw1 x vss cparasitic c=8f ; to cs2 gate
.ends
