.subckt trim_array a d t0 t1 t2 t3 vdd vss

* Every leg is a string of equal units, each an rhigh segment of 2.28 um by 1.15 um
* and an rsil segment of 0.5 um by 44.2 um, 1.39 kOhm in all. rhigh falls and rsil
* rises with temperature, and at 56% rhigh the transimpedance at a held code stays
* within 0.1 dB from -40 C to 125 C. A switched leg's rhigh units sit at a and its
* rsil units at d, with its gate between them, so an open leg leaves only its light
* rhigh part and the gate's inner junction on a.
* In legs 2 and 1 the rhigh part is two narrow segments of the same resistance
* as their units. Short wide segments carry most of their capacitance in their
* heads, and those legs' units put 40 fF on a at code 15. Their ratio error costs
* less than 1% of one step.

* FIXED LEG
Xfixed_h1 a fixed_h1 vss rhigh w=2.28u l=1.15u ; unit, rhigh part
Xfixed_h2 fixed_h1 fixed_high vss rhigh w=2.28u l=1.15u
Xfixed_s1 fixed_high fixed_s1 vss rsil w=0.5u l=44.2u ; unit, rsil part
Xfixed_s2 fixed_s1 d vss rsil w=0.5u l=44.2u

* A set bit turns its leg off. With slow NMOS and fast PMOS at -40 C the common
* mode sits high and the NMOS has almost no drive, so the PMOS is two thirds of
* the NMOS width.
* Each switched leg has a capacitor across each of its two parts, 265 ps with
* that part's resistance, so the legs that are on damp the loop at low codes,
* where it peaks, and an open leg's rsil is tied to d at high frequency instead
* of hanging its distributed RC there. The fixed leg has none, because code 15
* does not peak and a capacitor there costs bandwidth.

* LEG 8
Xleg8_h1 a leg8_h1 vss rhigh w=2.28u l=1.15u ; unit, rhigh part
Xleg8_h2 leg8_h1 leg8_h2 vss rhigh w=2.28u l=1.15u
Xleg8_h3 leg8_h2 leg8_h3 vss rhigh w=2.28u l=1.15u
Xleg8_h4 leg8_h3 leg8_high vss rhigh w=2.28u l=1.15u
Xswitch8_n leg8_high enable8 leg8_sil vss sg13_lv_nmos w=24u l=0.13u ng=8 ; inner drain on the a side
Xswitch8_p leg8_high t3 leg8_sil vdd sg13_lv_pmos w=15.6u l=0.13u ng=12
Xinvert8_n enable8 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static
Xinvert8_p enable8 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static
Xcap8_h a leg8_high cap_cmim w=7.47u l=7.47u ; 84.9 fF, 265 ps across the rhigh part
Xcap8_s leg8_sil d cap_cmim w=8.44u l=8.44u ; 108.2 fF, 265 ps across the rsil part
Xleg8_s1 leg8_sil leg8_s1 vss rsil w=0.5u l=44.2u ; unit, rsil part
Xleg8_s2 leg8_s1 leg8_s2 vss rsil w=0.5u l=44.2u
Xleg8_s3 leg8_s2 leg8_s3 vss rsil w=0.5u l=44.2u
Xleg8_s4 leg8_s3 d vss rsil w=0.5u l=44.2u

* LEG 4
Xleg4_h1 a leg4_h1 vss rhigh w=2.28u l=1.15u ; unit, rhigh part
Xleg4_h2 leg4_h1 leg4_h2 vss rhigh w=2.28u l=1.15u
Xleg4_h3 leg4_h2 leg4_h3 vss rhigh w=2.28u l=1.15u
Xleg4_h4 leg4_h3 leg4_h4 vss rhigh w=2.28u l=1.15u
Xleg4_h5 leg4_h4 leg4_h5 vss rhigh w=2.28u l=1.15u
Xleg4_h6 leg4_h5 leg4_h6 vss rhigh w=2.28u l=1.15u
Xleg4_h7 leg4_h6 leg4_h7 vss rhigh w=2.28u l=1.15u
Xleg4_h8 leg4_h7 leg4_high vss rhigh w=2.28u l=1.15u
Xswitch4_n leg4_high enable4 leg4_sil vss sg13_lv_nmos w=12u l=0.13u ng=4 ; inner drain on the a side
Xswitch4_p leg4_high t2 leg4_sil vdd sg13_lv_pmos w=7.8u l=0.13u ng=6
Xinvert4_n enable4 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static
Xinvert4_p enable4 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static
Xcap4_h a leg4_high cap_cmim w=5.265u l=5.265u ; 42.4 fF, 265 ps across the rhigh part
Xcap4_s leg4_sil d cap_cmim w=5.95u l=5.95u ; 54.1 fF, 265 ps across the rsil part
Xleg4_s1 leg4_sil leg4_s1 vss rsil w=0.5u l=44.2u ; unit, rsil part
Xleg4_s2 leg4_s1 leg4_s2 vss rsil w=0.5u l=44.2u
Xleg4_s3 leg4_s2 leg4_s3 vss rsil w=0.5u l=44.2u
Xleg4_s4 leg4_s3 leg4_s4 vss rsil w=0.5u l=44.2u
Xleg4_s5 leg4_s4 leg4_s5 vss rsil w=0.5u l=44.2u
Xleg4_s6 leg4_s5 leg4_s6 vss rsil w=0.5u l=44.2u
Xleg4_s7 leg4_s6 leg4_s7 vss rsil w=0.5u l=44.2u
Xleg4_s8 leg4_s7 d vss rsil w=0.5u l=44.2u

* LEG 2
Xleg2_h1 a leg2_h1 vss rhigh w=1u l=4.13u ; half of 8 units' rhigh
Xleg2_h2 leg2_h1 leg2_high vss rhigh w=1u l=4.13u
Xswitch2_n leg2_high enable2 leg2_sil vss sg13_lv_nmos w=6u l=0.13u ng=2 ; inner drain on the a side
Xswitch2_p leg2_high t1 leg2_sil vdd sg13_lv_pmos w=3.9u l=0.13u ng=3
Xinvert2_n enable2 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static
Xinvert2_p enable2 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static
Xcap2_h a leg2_high cap_cmim w=3.71u l=3.71u ; 21.2 fF, 265 ps across the rhigh part
Xcap2_s leg2_sil d cap_cmim w=4.195u l=4.195u ; 27.1 fF, 265 ps across the rsil part
Xleg2_s1 leg2_sil leg2_s1 vss rsil w=0.5u l=44.2u ; unit, rsil part
Xleg2_s2 leg2_s1 leg2_s2 vss rsil w=0.5u l=44.2u
Xleg2_s3 leg2_s2 leg2_s3 vss rsil w=0.5u l=44.2u
Xleg2_s4 leg2_s3 leg2_s4 vss rsil w=0.5u l=44.2u
Xleg2_s5 leg2_s4 leg2_s5 vss rsil w=0.5u l=44.2u
Xleg2_s6 leg2_s5 leg2_s6 vss rsil w=0.5u l=44.2u
Xleg2_s7 leg2_s6 leg2_s7 vss rsil w=0.5u l=44.2u
Xleg2_s8 leg2_s7 leg2_s8 vss rsil w=0.5u l=44.2u
Xleg2_s9 leg2_s8 leg2_s9 vss rsil w=0.5u l=44.2u
Xleg2_s10 leg2_s9 leg2_s10 vss rsil w=0.5u l=44.2u
Xleg2_s11 leg2_s10 leg2_s11 vss rsil w=0.5u l=44.2u
Xleg2_s12 leg2_s11 leg2_s12 vss rsil w=0.5u l=44.2u
Xleg2_s13 leg2_s12 leg2_s13 vss rsil w=0.5u l=44.2u
Xleg2_s14 leg2_s13 leg2_s14 vss rsil w=0.5u l=44.2u
Xleg2_s15 leg2_s14 leg2_s15 vss rsil w=0.5u l=44.2u
Xleg2_s16 leg2_s15 d vss rsil w=0.5u l=44.2u

* LEG 1
Xleg1_h1 a leg1_h1 vss rhigh w=1u l=8.35u ; half of 16 units' rhigh
Xleg1_h2 leg1_h1 leg1_high vss rhigh w=1u l=8.35u
Xswitch1_n leg1_high enable1 leg1_sil vss sg13_lv_nmos w=3u l=0.13u ng=1 ; inner drain on the a side
Xswitch1_p leg1_high t0 leg1_sil vdd sg13_lv_pmos w=1.95u l=0.13u ng=3
Xinvert1_n enable1 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static
Xinvert1_p enable1 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static
Xcap1_h a leg1_high cap_cmim w=2.605u l=2.605u ; 10.6 fF, 265 ps across the rhigh part
Xcap1_s leg1_sil d cap_cmim w=2.95u l=2.95u ; 13.5 fF, 265 ps across the rsil part
Xleg1_s1 leg1_sil leg1_s1 vss rsil w=0.5u l=44.2u ; unit, rsil part
Xleg1_s2 leg1_s1 leg1_s2 vss rsil w=0.5u l=44.2u
Xleg1_s3 leg1_s2 leg1_s3 vss rsil w=0.5u l=44.2u
Xleg1_s4 leg1_s3 leg1_s4 vss rsil w=0.5u l=44.2u
Xleg1_s5 leg1_s4 leg1_s5 vss rsil w=0.5u l=44.2u
Xleg1_s6 leg1_s5 leg1_s6 vss rsil w=0.5u l=44.2u
Xleg1_s7 leg1_s6 leg1_s7 vss rsil w=0.5u l=44.2u
Xleg1_s8 leg1_s7 leg1_s8 vss rsil w=0.5u l=44.2u
Xleg1_s9 leg1_s8 leg1_s9 vss rsil w=0.5u l=44.2u
Xleg1_s10 leg1_s9 leg1_s10 vss rsil w=0.5u l=44.2u
Xleg1_s11 leg1_s10 leg1_s11 vss rsil w=0.5u l=44.2u
Xleg1_s12 leg1_s11 leg1_s12 vss rsil w=0.5u l=44.2u
Xleg1_s13 leg1_s12 leg1_s13 vss rsil w=0.5u l=44.2u
Xleg1_s14 leg1_s13 leg1_s14 vss rsil w=0.5u l=44.2u
Xleg1_s15 leg1_s14 leg1_s15 vss rsil w=0.5u l=44.2u
Xleg1_s16 leg1_s15 leg1_s16 vss rsil w=0.5u l=44.2u
Xleg1_s17 leg1_s16 leg1_s17 vss rsil w=0.5u l=44.2u
Xleg1_s18 leg1_s17 leg1_s18 vss rsil w=0.5u l=44.2u
Xleg1_s19 leg1_s18 leg1_s19 vss rsil w=0.5u l=44.2u
Xleg1_s20 leg1_s19 leg1_s20 vss rsil w=0.5u l=44.2u
Xleg1_s21 leg1_s20 leg1_s21 vss rsil w=0.5u l=44.2u
Xleg1_s22 leg1_s21 leg1_s22 vss rsil w=0.5u l=44.2u
Xleg1_s23 leg1_s22 leg1_s23 vss rsil w=0.5u l=44.2u
Xleg1_s24 leg1_s23 leg1_s24 vss rsil w=0.5u l=44.2u
Xleg1_s25 leg1_s24 leg1_s25 vss rsil w=0.5u l=44.2u
Xleg1_s26 leg1_s25 leg1_s26 vss rsil w=0.5u l=44.2u
Xleg1_s27 leg1_s26 leg1_s27 vss rsil w=0.5u l=44.2u
Xleg1_s28 leg1_s27 leg1_s28 vss rsil w=0.5u l=44.2u
Xleg1_s29 leg1_s28 leg1_s29 vss rsil w=0.5u l=44.2u
Xleg1_s30 leg1_s29 leg1_s30 vss rsil w=0.5u l=44.2u
Xleg1_s31 leg1_s30 leg1_s31 vss rsil w=0.5u l=44.2u
Xleg1_s32 leg1_s31 d vss rsil w=0.5u l=44.2u

.ends trim_array
