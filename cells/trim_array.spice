.subckt trim_array a d t0 t1 t2 t3 vdd vss

* Every resistor is the same rhigh unit of 2.1 um by 0.98 um. An rsil array of
* the same range put 270 fF on node a, so the legs use rhigh, which has about
* 200 times less substrate capacitance per ohm. Strings of one unit hold the
* ratio of the legs.

* FIXED LEG
Xfixed_1 a fixed_1 vss rhigh w=2.1u l=0.98u ; unit
Xfixed_2 fixed_1 fixed_2 vss rhigh w=2.1u l=0.98u ; unit
Xfixed_3 fixed_2 d vss rhigh w=2.1u l=0.98u ; unit
Xdamp a d cap_cmim w=1.2u l=1.2u ; about 2 fF, bottom plate on the driven node

* A set bit turns its leg off. The gates are as small as the range allows,
* because their drains load d. With slow NMOS and fast PMOS at -40 C the common
* mode sits high and the NMOS has almost no drive, so the PMOS is two thirds of
* the NMOS width, which keeps 2.48 dB down there.

* LEG 8
Xleg8_1 a leg8_1 vss rhigh w=2.1u l=0.98u ; unit
Xleg8_2 leg8_1 leg8_2 vss rhigh w=2.1u l=0.98u ; unit
Xleg8_3 leg8_2 leg8_3 vss rhigh w=2.1u l=0.98u ; unit
Xleg8_4 leg8_3 leg8_4 vss rhigh w=2.1u l=0.98u ; unit
Xleg8_5 leg8_4 leg8_mid vss rhigh w=2.1u l=0.98u ; unit
Xswitch8_n d enable8 leg8_mid vss sg13_lv_nmos w=24u l=0.13u ng=8 ; sized at slow_cold
Xswitch8_p d t3 leg8_mid vdd sg13_lv_pmos w=15.6u l=0.13u ng=12 ; sized for slow NMOS, fast PMOS
Xinvert8_n enable8 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static
Xinvert8_p enable8 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static

* LEG 4
Xleg4_1 a leg4_1 vss rhigh w=2.1u l=0.98u ; unit
Xleg4_2 leg4_1 leg4_2 vss rhigh w=2.1u l=0.98u ; unit
Xleg4_3 leg4_2 leg4_3 vss rhigh w=2.1u l=0.98u ; unit
Xleg4_4 leg4_3 leg4_4 vss rhigh w=2.1u l=0.98u ; unit
Xleg4_5 leg4_4 leg4_5 vss rhigh w=2.1u l=0.98u ; unit
Xleg4_6 leg4_5 leg4_6 vss rhigh w=2.1u l=0.98u ; unit
Xleg4_7 leg4_6 leg4_7 vss rhigh w=2.1u l=0.98u ; unit
Xleg4_8 leg4_7 leg4_8 vss rhigh w=2.1u l=0.98u ; unit
Xleg4_9 leg4_8 leg4_9 vss rhigh w=2.1u l=0.98u ; unit
Xleg4_10 leg4_9 leg4_mid vss rhigh w=2.1u l=0.98u ; unit
Xswitch4_n d enable4 leg4_mid vss sg13_lv_nmos w=12u l=0.13u ng=4 ; sized at slow_cold
Xswitch4_p d t2 leg4_mid vdd sg13_lv_pmos w=7.8u l=0.13u ng=6 ; sized for slow NMOS, fast PMOS
Xinvert4_n enable4 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static
Xinvert4_p enable4 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static

* LEG 2
Xleg2_1 a leg2_1 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_2 leg2_1 leg2_2 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_3 leg2_2 leg2_3 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_4 leg2_3 leg2_4 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_5 leg2_4 leg2_5 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_6 leg2_5 leg2_6 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_7 leg2_6 leg2_7 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_8 leg2_7 leg2_8 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_9 leg2_8 leg2_9 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_10 leg2_9 leg2_10 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_11 leg2_10 leg2_11 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_12 leg2_11 leg2_12 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_13 leg2_12 leg2_13 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_14 leg2_13 leg2_14 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_15 leg2_14 leg2_15 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_16 leg2_15 leg2_16 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_17 leg2_16 leg2_17 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_18 leg2_17 leg2_18 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_19 leg2_18 leg2_19 vss rhigh w=2.1u l=0.98u ; unit
Xleg2_20 leg2_19 leg2_mid vss rhigh w=2.1u l=0.98u ; unit
Xswitch2_n d enable2 leg2_mid vss sg13_lv_nmos w=6u l=0.13u ng=2 ; sized at slow_cold
Xswitch2_p d t1 leg2_mid vdd sg13_lv_pmos w=3.9u l=0.13u ng=3 ; sized for slow NMOS, fast PMOS
Xinvert2_n enable2 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static
Xinvert2_p enable2 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static

* LEG 1
Xleg1_1 a leg1_1 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_2 leg1_1 leg1_2 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_3 leg1_2 leg1_3 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_4 leg1_3 leg1_4 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_5 leg1_4 leg1_5 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_6 leg1_5 leg1_6 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_7 leg1_6 leg1_7 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_8 leg1_7 leg1_8 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_9 leg1_8 leg1_9 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_10 leg1_9 leg1_10 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_11 leg1_10 leg1_11 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_12 leg1_11 leg1_12 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_13 leg1_12 leg1_13 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_14 leg1_13 leg1_14 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_15 leg1_14 leg1_15 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_16 leg1_15 leg1_16 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_17 leg1_16 leg1_17 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_18 leg1_17 leg1_18 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_19 leg1_18 leg1_19 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_20 leg1_19 leg1_20 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_21 leg1_20 leg1_21 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_22 leg1_21 leg1_22 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_23 leg1_22 leg1_23 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_24 leg1_23 leg1_24 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_25 leg1_24 leg1_25 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_26 leg1_25 leg1_26 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_27 leg1_26 leg1_27 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_28 leg1_27 leg1_28 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_29 leg1_28 leg1_29 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_30 leg1_29 leg1_30 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_31 leg1_30 leg1_31 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_32 leg1_31 leg1_32 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_33 leg1_32 leg1_33 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_34 leg1_33 leg1_34 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_35 leg1_34 leg1_35 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_36 leg1_35 leg1_36 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_37 leg1_36 leg1_37 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_38 leg1_37 leg1_38 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_39 leg1_38 leg1_39 vss rhigh w=2.1u l=0.98u ; unit
Xleg1_40 leg1_39 leg1_mid vss rhigh w=2.1u l=0.98u ; unit
Xswitch1_n d enable1 leg1_mid vss sg13_lv_nmos w=3u l=0.13u ng=1 ; sized at slow_cold
Xswitch1_p d t0 leg1_mid vdd sg13_lv_pmos w=1.95u l=0.13u ng=3 ; sized for slow NMOS, fast PMOS
Xinvert1_n enable1 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static
Xinvert1_p enable1 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static

* WIRE LOADS
Xwire_mid8 leg8_mid vss cparasitic c=4f ; run to the switch row
Xwire_mid4 leg4_mid vss cparasitic c=4f ; run to the switch row
Xwire_mid2 leg2_mid vss cparasitic c=4f ; run to the switch row
Xwire_mid1 leg1_mid vss cparasitic c=4f ; run to the switch row
Xwire_enable8 enable8 vss cparasitic c=2f ; gate strap
Xwire_enable4 enable4 vss cparasitic c=2f ; gate strap
Xwire_enable2 enable2 vss cparasitic c=2f ; gate strap
Xwire_enable1 enable1 vss cparasitic c=2f ; gate strap
Xwire_fixed_1 fixed_1 vss cparasitic c=0.5f ; strap to the next unit
Xwire_fixed_2 fixed_2 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg8_1 leg8_1 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg8_2 leg8_2 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg8_3 leg8_3 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg8_4 leg8_4 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg4_1 leg4_1 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg4_2 leg4_2 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg4_3 leg4_3 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg4_4 leg4_4 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg4_5 leg4_5 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg4_6 leg4_6 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg4_7 leg4_7 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg4_8 leg4_8 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg4_9 leg4_9 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_1 leg2_1 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_2 leg2_2 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_3 leg2_3 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_4 leg2_4 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_5 leg2_5 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_6 leg2_6 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_7 leg2_7 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_8 leg2_8 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_9 leg2_9 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_10 leg2_10 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_11 leg2_11 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_12 leg2_12 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_13 leg2_13 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_14 leg2_14 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_15 leg2_15 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_16 leg2_16 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_17 leg2_17 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_18 leg2_18 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg2_19 leg2_19 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_1 leg1_1 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_2 leg1_2 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_3 leg1_3 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_4 leg1_4 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_5 leg1_5 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_6 leg1_6 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_7 leg1_7 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_8 leg1_8 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_9 leg1_9 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_10 leg1_10 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_11 leg1_11 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_12 leg1_12 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_13 leg1_13 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_14 leg1_14 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_15 leg1_15 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_16 leg1_16 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_17 leg1_17 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_18 leg1_18 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_19 leg1_19 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_20 leg1_20 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_21 leg1_21 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_22 leg1_22 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_23 leg1_23 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_24 leg1_24 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_25 leg1_25 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_26 leg1_26 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_27 leg1_27 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_28 leg1_28 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_29 leg1_29 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_30 leg1_30 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_31 leg1_31 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_32 leg1_32 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_33 leg1_33 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_34 leg1_34 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_35 leg1_35 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_36 leg1_36 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_37 leg1_37 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_38 leg1_38 vss cparasitic c=0.5f ; strap to the next unit
Xwire_leg1_39 leg1_39 vss cparasitic c=0.5f ; strap to the next unit

.ends trim_array
