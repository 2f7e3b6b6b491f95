.subckt cs2 x y vdd vss
XMn y x s vss sg13_lv_nmos w=30u l=0.13u ng=6 ; 0.5 mA from cs1's diode level
XRs s vss vss rsil w=4u l=74u ; 130 Ohm degeneration, gain set by resistor ratio
XRl vdd y vss rsil w=2u l=200u ; 700 Ohm load, y near 0.85 V
XCw1 s vss cparasitic c=5f
XCw2 y vss cparasitic c=8f ; to buffer gate
.ends
