.subckt cs2 x y vdd vss
XMn y x s vss sg13_lv_nmos w=20u l=0.13u ng=5 ; 0.43 mA from cs1's diode level
XRs s vss vss rsil w=4u l=92.5u ; 162 Ohm, so the test step's swing at x barely moves the gain
XCs s vss cap_cmim w=25.8u l=25.8u ; 1.0 pF, zero near 1 GHz, sized for d at the top of the supply
XRl vdd y vss rsil w=2u l=161u ; 562 Ohm load, y about 0.94 V at typ
XCw1 s vss cparasitic c=5f
XCw2 y vss cparasitic c=8f ; to buffer gate
.ends
