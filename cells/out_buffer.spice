.subckt out_buffer y out vdd vss
XMf vdd y out vss sg13_lv_nmos w=70u l=0.13u ng=14 ; 6 uA/um at typ, light gate load on y

* LOAD
* A resistor instead of a current sink. out sits about 0.3 V above vss at
* slow_cold and falls another 70 mV during the 25 uA test step, which left a
* mirrored sink in triode.
XRl out vss vss rsil w=2u l=292u ; 1.0 kOhm, 0.4 mA at typ, out's pole clear of the band
XCw1 out vss cparasitic c=10f ; follower to pin
.ends
