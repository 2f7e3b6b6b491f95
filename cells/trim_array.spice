.subckt trim_array a d t0 t1 t2 t3 vdd vss

* Every leg is a string of equal units, each an rhigh segment of 2.1 um by 0.62 um and an
* rsil segment of 0.5 um by 39.5 um, 1.1 kOhm in all. rhigh falls and rsil rises
* with temperature, and at 55% rsil the transimpedance at a held code stays within
* 0.2 dB from -40 C to 125 C. The rsil segments sit at the d end of each leg,
* because their substrate capacitance costs less bandwidth on the driven node.

* FIXED LEG
Xfixed_h1 a fixed_1 vss rhigh w=2.1u l=0.62u ; unit, rhigh part
Xfixed_h2 fixed_1 fixed_2 vss rhigh w=2.1u l=0.62u
Xfixed_s1 fixed_2 fixed_3 vss rsil w=0.5u l=39.5u ; unit, rsil part
Xfixed_s2 fixed_3 d vss rsil w=0.5u l=39.5u
Xdamp a d cap_cmim w=1.2u l=1.2u ; about 2 fF, bottom plate on the driven node

* A set bit turns its leg off. With slow NMOS and fast PMOS at -40 C the common
* mode sits high and the NMOS has almost no drive, so the PMOS is two thirds of
* the NMOS width.

* LEG 8
Xleg8_h1 a leg8_1 vss rhigh w=2.1u l=0.62u ; unit, rhigh part
Xleg8_h2 leg8_1 leg8_2 vss rhigh w=2.1u l=0.62u
Xleg8_h3 leg8_2 leg8_3 vss rhigh w=2.1u l=0.62u
Xleg8_h4 leg8_3 leg8_4 vss rhigh w=2.1u l=0.62u
Xleg8_s1 leg8_4 leg8_5 vss rsil w=0.5u l=39.5u ; unit, rsil part
Xleg8_s2 leg8_5 leg8_6 vss rsil w=0.5u l=39.5u
Xleg8_s3 leg8_6 leg8_7 vss rsil w=0.5u l=39.5u
Xleg8_s4 leg8_7 leg8_mid vss rsil w=0.5u l=39.5u
Xswitch8_n d enable8 leg8_mid vss sg13_lv_nmos w=24u l=0.13u ng=8 ; sized at slow_cold
Xswitch8_p d t3 leg8_mid vdd sg13_lv_pmos w=15.6u l=0.13u ng=12 ; sized for slow NMOS, fast PMOS
Xinvert8_n enable8 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static
Xinvert8_p enable8 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static

* LEG 4
Xleg4_h1 a leg4_1 vss rhigh w=2.1u l=0.62u ; unit, rhigh part
Xleg4_h2 leg4_1 leg4_2 vss rhigh w=2.1u l=0.62u
Xleg4_h3 leg4_2 leg4_3 vss rhigh w=2.1u l=0.62u
Xleg4_h4 leg4_3 leg4_4 vss rhigh w=2.1u l=0.62u
Xleg4_h5 leg4_4 leg4_5 vss rhigh w=2.1u l=0.62u
Xleg4_h6 leg4_5 leg4_6 vss rhigh w=2.1u l=0.62u
Xleg4_h7 leg4_6 leg4_7 vss rhigh w=2.1u l=0.62u
Xleg4_h8 leg4_7 leg4_8 vss rhigh w=2.1u l=0.62u
Xleg4_s1 leg4_8 leg4_9 vss rsil w=0.5u l=39.5u ; unit, rsil part
Xleg4_s2 leg4_9 leg4_10 vss rsil w=0.5u l=39.5u
Xleg4_s3 leg4_10 leg4_11 vss rsil w=0.5u l=39.5u
Xleg4_s4 leg4_11 leg4_12 vss rsil w=0.5u l=39.5u
Xleg4_s5 leg4_12 leg4_13 vss rsil w=0.5u l=39.5u
Xleg4_s6 leg4_13 leg4_14 vss rsil w=0.5u l=39.5u
Xleg4_s7 leg4_14 leg4_15 vss rsil w=0.5u l=39.5u
Xleg4_s8 leg4_15 leg4_mid vss rsil w=0.5u l=39.5u
Xswitch4_n d enable4 leg4_mid vss sg13_lv_nmos w=12u l=0.13u ng=4 ; sized at slow_cold
Xswitch4_p d t2 leg4_mid vdd sg13_lv_pmos w=7.8u l=0.13u ng=6 ; sized for slow NMOS, fast PMOS
Xinvert4_n enable4 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static
Xinvert4_p enable4 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static

* LEG 2
Xleg2_h1 a leg2_1 vss rhigh w=2.1u l=0.62u ; unit, rhigh part
Xleg2_h2 leg2_1 leg2_2 vss rhigh w=2.1u l=0.62u
Xleg2_h3 leg2_2 leg2_3 vss rhigh w=2.1u l=0.62u
Xleg2_h4 leg2_3 leg2_4 vss rhigh w=2.1u l=0.62u
Xleg2_h5 leg2_4 leg2_5 vss rhigh w=2.1u l=0.62u
Xleg2_h6 leg2_5 leg2_6 vss rhigh w=2.1u l=0.62u
Xleg2_h7 leg2_6 leg2_7 vss rhigh w=2.1u l=0.62u
Xleg2_h8 leg2_7 leg2_8 vss rhigh w=2.1u l=0.62u
Xleg2_h9 leg2_8 leg2_9 vss rhigh w=2.1u l=0.62u
Xleg2_h10 leg2_9 leg2_10 vss rhigh w=2.1u l=0.62u
Xleg2_h11 leg2_10 leg2_11 vss rhigh w=2.1u l=0.62u
Xleg2_h12 leg2_11 leg2_12 vss rhigh w=2.1u l=0.62u
Xleg2_h13 leg2_12 leg2_13 vss rhigh w=2.1u l=0.62u
Xleg2_h14 leg2_13 leg2_14 vss rhigh w=2.1u l=0.62u
Xleg2_h15 leg2_14 leg2_15 vss rhigh w=2.1u l=0.62u
Xleg2_h16 leg2_15 leg2_16 vss rhigh w=2.1u l=0.62u
Xleg2_s1 leg2_16 leg2_17 vss rsil w=0.5u l=39.5u ; unit, rsil part
Xleg2_s2 leg2_17 leg2_18 vss rsil w=0.5u l=39.5u
Xleg2_s3 leg2_18 leg2_19 vss rsil w=0.5u l=39.5u
Xleg2_s4 leg2_19 leg2_20 vss rsil w=0.5u l=39.5u
Xleg2_s5 leg2_20 leg2_21 vss rsil w=0.5u l=39.5u
Xleg2_s6 leg2_21 leg2_22 vss rsil w=0.5u l=39.5u
Xleg2_s7 leg2_22 leg2_23 vss rsil w=0.5u l=39.5u
Xleg2_s8 leg2_23 leg2_24 vss rsil w=0.5u l=39.5u
Xleg2_s9 leg2_24 leg2_25 vss rsil w=0.5u l=39.5u
Xleg2_s10 leg2_25 leg2_26 vss rsil w=0.5u l=39.5u
Xleg2_s11 leg2_26 leg2_27 vss rsil w=0.5u l=39.5u
Xleg2_s12 leg2_27 leg2_28 vss rsil w=0.5u l=39.5u
Xleg2_s13 leg2_28 leg2_29 vss rsil w=0.5u l=39.5u
Xleg2_s14 leg2_29 leg2_30 vss rsil w=0.5u l=39.5u
Xleg2_s15 leg2_30 leg2_31 vss rsil w=0.5u l=39.5u
Xleg2_s16 leg2_31 leg2_mid vss rsil w=0.5u l=39.5u
Xswitch2_n d enable2 leg2_mid vss sg13_lv_nmos w=6u l=0.13u ng=2 ; sized at slow_cold
Xswitch2_p d t1 leg2_mid vdd sg13_lv_pmos w=3.9u l=0.13u ng=3 ; sized for slow NMOS, fast PMOS
Xinvert2_n enable2 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static
Xinvert2_p enable2 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static

* LEG 1
Xleg1_h1 a leg1_1 vss rhigh w=2.1u l=0.62u ; unit, rhigh part
Xleg1_h2 leg1_1 leg1_2 vss rhigh w=2.1u l=0.62u
Xleg1_h3 leg1_2 leg1_3 vss rhigh w=2.1u l=0.62u
Xleg1_h4 leg1_3 leg1_4 vss rhigh w=2.1u l=0.62u
Xleg1_h5 leg1_4 leg1_5 vss rhigh w=2.1u l=0.62u
Xleg1_h6 leg1_5 leg1_6 vss rhigh w=2.1u l=0.62u
Xleg1_h7 leg1_6 leg1_7 vss rhigh w=2.1u l=0.62u
Xleg1_h8 leg1_7 leg1_8 vss rhigh w=2.1u l=0.62u
Xleg1_h9 leg1_8 leg1_9 vss rhigh w=2.1u l=0.62u
Xleg1_h10 leg1_9 leg1_10 vss rhigh w=2.1u l=0.62u
Xleg1_h11 leg1_10 leg1_11 vss rhigh w=2.1u l=0.62u
Xleg1_h12 leg1_11 leg1_12 vss rhigh w=2.1u l=0.62u
Xleg1_h13 leg1_12 leg1_13 vss rhigh w=2.1u l=0.62u
Xleg1_h14 leg1_13 leg1_14 vss rhigh w=2.1u l=0.62u
Xleg1_h15 leg1_14 leg1_15 vss rhigh w=2.1u l=0.62u
Xleg1_h16 leg1_15 leg1_16 vss rhigh w=2.1u l=0.62u
Xleg1_h17 leg1_16 leg1_17 vss rhigh w=2.1u l=0.62u
Xleg1_h18 leg1_17 leg1_18 vss rhigh w=2.1u l=0.62u
Xleg1_h19 leg1_18 leg1_19 vss rhigh w=2.1u l=0.62u
Xleg1_h20 leg1_19 leg1_20 vss rhigh w=2.1u l=0.62u
Xleg1_h21 leg1_20 leg1_21 vss rhigh w=2.1u l=0.62u
Xleg1_h22 leg1_21 leg1_22 vss rhigh w=2.1u l=0.62u
Xleg1_h23 leg1_22 leg1_23 vss rhigh w=2.1u l=0.62u
Xleg1_h24 leg1_23 leg1_24 vss rhigh w=2.1u l=0.62u
Xleg1_h25 leg1_24 leg1_25 vss rhigh w=2.1u l=0.62u
Xleg1_h26 leg1_25 leg1_26 vss rhigh w=2.1u l=0.62u
Xleg1_h27 leg1_26 leg1_27 vss rhigh w=2.1u l=0.62u
Xleg1_h28 leg1_27 leg1_28 vss rhigh w=2.1u l=0.62u
Xleg1_h29 leg1_28 leg1_29 vss rhigh w=2.1u l=0.62u
Xleg1_h30 leg1_29 leg1_30 vss rhigh w=2.1u l=0.62u
Xleg1_h31 leg1_30 leg1_31 vss rhigh w=2.1u l=0.62u
Xleg1_h32 leg1_31 leg1_32 vss rhigh w=2.1u l=0.62u
Xleg1_s1 leg1_32 leg1_33 vss rsil w=0.5u l=39.5u ; unit, rsil part
Xleg1_s2 leg1_33 leg1_34 vss rsil w=0.5u l=39.5u
Xleg1_s3 leg1_34 leg1_35 vss rsil w=0.5u l=39.5u
Xleg1_s4 leg1_35 leg1_36 vss rsil w=0.5u l=39.5u
Xleg1_s5 leg1_36 leg1_37 vss rsil w=0.5u l=39.5u
Xleg1_s6 leg1_37 leg1_38 vss rsil w=0.5u l=39.5u
Xleg1_s7 leg1_38 leg1_39 vss rsil w=0.5u l=39.5u
Xleg1_s8 leg1_39 leg1_40 vss rsil w=0.5u l=39.5u
Xleg1_s9 leg1_40 leg1_41 vss rsil w=0.5u l=39.5u
Xleg1_s10 leg1_41 leg1_42 vss rsil w=0.5u l=39.5u
Xleg1_s11 leg1_42 leg1_43 vss rsil w=0.5u l=39.5u
Xleg1_s12 leg1_43 leg1_44 vss rsil w=0.5u l=39.5u
Xleg1_s13 leg1_44 leg1_45 vss rsil w=0.5u l=39.5u
Xleg1_s14 leg1_45 leg1_46 vss rsil w=0.5u l=39.5u
Xleg1_s15 leg1_46 leg1_47 vss rsil w=0.5u l=39.5u
Xleg1_s16 leg1_47 leg1_48 vss rsil w=0.5u l=39.5u
Xleg1_s17 leg1_48 leg1_49 vss rsil w=0.5u l=39.5u
Xleg1_s18 leg1_49 leg1_50 vss rsil w=0.5u l=39.5u
Xleg1_s19 leg1_50 leg1_51 vss rsil w=0.5u l=39.5u
Xleg1_s20 leg1_51 leg1_52 vss rsil w=0.5u l=39.5u
Xleg1_s21 leg1_52 leg1_53 vss rsil w=0.5u l=39.5u
Xleg1_s22 leg1_53 leg1_54 vss rsil w=0.5u l=39.5u
Xleg1_s23 leg1_54 leg1_55 vss rsil w=0.5u l=39.5u
Xleg1_s24 leg1_55 leg1_56 vss rsil w=0.5u l=39.5u
Xleg1_s25 leg1_56 leg1_57 vss rsil w=0.5u l=39.5u
Xleg1_s26 leg1_57 leg1_58 vss rsil w=0.5u l=39.5u
Xleg1_s27 leg1_58 leg1_59 vss rsil w=0.5u l=39.5u
Xleg1_s28 leg1_59 leg1_60 vss rsil w=0.5u l=39.5u
Xleg1_s29 leg1_60 leg1_61 vss rsil w=0.5u l=39.5u
Xleg1_s30 leg1_61 leg1_62 vss rsil w=0.5u l=39.5u
Xleg1_s31 leg1_62 leg1_63 vss rsil w=0.5u l=39.5u
Xleg1_s32 leg1_63 leg1_mid vss rsil w=0.5u l=39.5u
Xswitch1_n d enable1 leg1_mid vss sg13_lv_nmos w=3u l=0.13u ng=1 ; sized at slow_cold
Xswitch1_p d t0 leg1_mid vdd sg13_lv_pmos w=1.95u l=0.13u ng=3 ; sized for slow NMOS, fast PMOS
Xinvert1_n enable1 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static
Xinvert1_p enable1 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static
.ends trim_array
