.subckt interstage a d vdd vss
XM4 d a vdd vdd sg13_lv_pmos w=70u l=0.13u ng=14 ; 0.5 mA at 7 uA/um, less gate load on a
XR4 d vss vss rsil w=0.5u l=97u ; 1.36 kOhm, holds d at a's level
.ends
