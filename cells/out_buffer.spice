.subckt out_buffer y out vdd vss
XMf vdd y out vss sg13_lv_nmos w=100u l=0.13u ng=20 ; 3 uA/um, low VGS keeps out above 0.25 V at slow_hot

* LOAD
* A resistor instead of a current sink. out sits about 0.25 V above vss at
* slow_hot and falls another 80 mV during the 25 uA test step, which left a
* mirrored sink in triode.
XRl out vss vss rsil w=2u l=380u ; 1.3 kOhm, 0.3 mA at typ
XCw1 out vss cparasitic c=10f ; follower to pin
.ends
