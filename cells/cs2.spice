.subckt cs2 x y vdd vss
XMn y x s vss sg13_lv_nmos w=16u l=0.13u ng=4 ; 0.43 mA from cs1's diode level
XRs s vss vss rsil w=4u l=74u ; 130 Ohm degeneration, gain set mostly by resistor ratio
XCs s vss cap_cmim w=28.3u l=28.3u ; 1.2 pF, zero near 1 GHz lifts the response where node d rolls off
XRl vdd y vss rsil w=2u l=230u ; 800 Ohm load, y about 0.8 V
XCw1 s vss cparasitic c=5f
XCw2 y vss cparasitic c=8f ; to buffer gate
.ends
