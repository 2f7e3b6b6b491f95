.subckt interstage a d nload vdd vss
XM4 d a vdd vdd sg13_lv_pmos w=70u l=0.13u ng=14 ; 0.4 mA at 5.7 uA/um, less gate load on a

* LOAD
* A current sink instead of a resistor raises the loop gain from 13 dB to 21 dB
* and takes the supply out of M4's current. Its degeneration is kept near
* 0.12 V, so that with its VDSAT it stays 60 mV clear of d at ss, 1.08 V, -40 C
* and the 25 uA test current.
XMsink d nlf ls vss sg13_lv_nmos w=40u l=0.5u ng=8 ; 0.4 mA, ten times the bias diode
XRs ls vss vss rsil w=2u l=86u ; 300 Ohm degeneration, quiet as R4 was

* BIAS FILTER
XRf nload nlf vss rhigh w=0.5u l=74u ; 200 kOhm
XCf nlf vss cap_cmim w=26u l=26u ; 1 pF, 0.8 MHz corner
.ends
