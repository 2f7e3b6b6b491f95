.subckt rgc_input in a vbst nsnk psrc vdd vss

* BOOSTER
XM1 g2 gb vss vss sg13_lv_nmos w=96u l=0.13u ng=24 ; 0.9 mA at 9 uA/um
XR1 vdd g2 vss rsil w=2u l=130u ; 456 Ohm, I1 R1 about 0.37 V, M2 margin with fast NMOS, slow PMOS, hot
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
* 400 kOhm, because the filter resistor's own noise reaches in through the sink
* gates below the corner, and at 100 kOhm nsnk's gave 57 nA at 1.32 V, 125 C.
XRfn1 nsnk nsf1 vss rhigh w=0.5u l=37u ; 100 kOhm a segment
XRfn2 nsf1 nsf2 vss rhigh w=0.5u l=37u
XRfn3 nsf2 nsf3 vss rhigh w=0.5u l=37u
XRfn4 nsf3 nsf vss rhigh w=0.5u l=37u
XCfn nsf vss cap_cmim w=26u l=26u ; 1 pF, 0.4 MHz corner
XRfp1 psrc psf1 vss rhigh w=0.5u l=37u ; 100 kOhm a segment
XRfp2 psf1 psf2 vss rhigh w=0.5u l=37u
XRfp3 psf2 psf3 vss rhigh w=0.5u l=37u
XRfp4 psf3 psf vss rhigh w=0.5u l=37u
XCfp psf vdd cap_cmim w=26u l=26u ; 1 pF, 0.4 MHz corner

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
* Each unit has 8 kOhm of rhigh in its source, as the psrc diodes in bias do.
* The 80 mV drop cuts this source's noise by a quarter and leaves 60 mV of
* margin with fast transistors at 1.08 V, 125 C.
XRd1 vdd ps1 vss rhigh w=0.5u l=2.6u ; 8 kOhm degeneration
XMp1 a psf ps1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; 10 uA, matched to the sink
XRd2 vdd ps2 vss rhigh w=0.5u l=2.6u
XMp2 a psf ps2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XRd3 vdd ps3 vss rhigh w=0.5u l=2.6u
XMp3 a psf ps3 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XRd4 vdd ps4 vss rhigh w=0.5u l=2.6u
XMp4 a psf ps4 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XRd5 vdd ps5 vss rhigh w=0.5u l=2.6u
XMp5 a psf ps5 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XRd6 vdd ps6 vss rhigh w=0.5u l=2.6u
XMp6 a psf ps6 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XRd7 vdd ps7 vss rhigh w=0.5u l=2.6u
XMp7 a psf ps7 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XRd8 vdd ps8 vss rhigh w=0.5u l=2.6u
XMp8 a psf ps8 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XRd9 vdd ps9 vss rhigh w=0.5u l=2.6u
XMp9 a psf ps9 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XRd10 vdd ps10 vss rhigh w=0.5u l=2.6u
XMp10 a psf ps10 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA

.ends
