.subckt rgc_input in a vbst nsnk psrc vdd vss

* BOOSTER
XM1 g2 gb vss vss sg13_lv_nmos w=96u l=0.13u ng=24 ; 0.9 mA at 9 uA/um
XR1 vdd g2 vss rsil w=2u l=104u ; 365 Ohm, I1 R1 about 0.33 V, gm1 R1 above 3
XCc in gb cap_cmim w=44u l=44u ; 2.9 pF, in to booster gate
XRb gb vbst vss rhigh w=0.5u l=28u ; 76 kOhm, Rb Cc corner 0.7 MHz

* COMMON GATE
XM2 a g2 in vss sg13_lv_nmos w=100u l=0.13u ng=25 ; 1 uA/um, low VGS for sink headroom, M1's finger width

* CLAMP
* Off at rest because in sits a VGS below g2; conducts once an overload lifts in above g2.
XMcl vss g2 in vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; sinks about 1 mA of overload

* BIAS FILTERS
* The out_buffer sink shares nsnk, so its output swing couples into the input sink
* through the gate line. Each gate line is filtered locally to break that loop.
XRfn nsnk nsf vss rhigh w=0.5u l=37u ; 100 kOhm
XCfn nsf vss cap_cmim w=26u l=26u ; 1 pF, 1.6 MHz corner
XRfp psrc psf vss rhigh w=0.5u l=37u ; 100 kOhm
XCfp psf vdd cap_cmim w=26u l=26u ; 1 pF, 1.6 MHz corner

* INPUT SINK, 10 UNITS
XMs1 in nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; 10 uA, 100 uA balances noise and input pole
XMs2 in nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs3 in nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs4 in nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs5 in nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs6 in nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs7 in nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs8 in nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs9 in nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs10 in nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA

* NODE A SOURCE, 10 UNITS
XMp1 a psf vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; 10 uA, matched to the sink
XMp2 a psf vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XMp3 a psf vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XMp4 a psf vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XMp5 a psf vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XMp6 a psf vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XMp7 a psf vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XMp8 a psf vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XMp9 a psf vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XMp10 a psf vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
.ends
