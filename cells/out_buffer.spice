.subckt out_buffer y out nsnk vdd vss
XMf vdd y out vss sg13_lv_nmos w=50u l=0.13u ng=10 ; 5 uA/um, 3.8 mS into 150 fF

* BIAS FILTER
XRfn nsnk nsf vss rhigh w=0.5u l=37u ; 100 kOhm, keeps out off the gate line
XCfn nsf vss cap_cmim w=26u l=26u ; 1 pF, 1.6 MHz corner

* SINK, 25 UNITS
XMs1 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs2 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs3 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs4 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs5 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs6 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs7 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs8 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs9 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs10 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs11 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs12 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs13 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs14 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs15 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs16 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs17 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs18 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs19 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs20 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs21 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs22 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs23 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs24 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMs25 out nsf vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA

XCw1 out vss cparasitic c=10f ; follower to pin
.ends
