.subckt bias iref vbst nsnk psrc nload vdd vss

* REFERENCE
XMcas iref iref nsnk vss sg13_lv_nmos w=10u l=0.5u ng=2 ; cascode bias, same density as XMgcas
XMref1 nsnk nsnk vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMref2 nsnk nsnk vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA

* SOURCE LINE
* The cascode holds the mirror drains at the reference diode level, because
* a plain sg13_lv NMOS gains about half its current per volt of drain swing.
XMgen1 mirror_mid nsnk vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMgen2 mirror_mid nsnk vss vss sg13_lv_nmos w=5u l=1u ng=1 ; sink unit, 10 uA
XMgcas psrc iref mirror_mid vss sg13_lv_nmos w=10u l=0.5u ng=2 ; matches XMcas, triode at slow_cold
XRsrc1 vdd src1 vss rhigh w=0.5u l=2.6u ; degeneration, as in every source unit
XMsrc1 psrc psrc src1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XRsrc2 vdd src2 vss rhigh w=0.5u l=2.6u ; degeneration, as in every source unit
XMsrc2 psrc psrc src2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA

* INTER-STAGE SINK LINE
* Four source units feed a degenerated diode that the inter-stage sink copies
* ten times over, with the same rsil degeneration ratio.
XRl1 vdd l1 vss rhigh w=0.5u l=2.6u ; degeneration, as in every source unit
XMl1 nload psrc l1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XRl2 vdd l2 vss rhigh w=0.5u l=2.6u
XMl2 nload psrc l2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XRl3 vdd l3 vss rhigh w=0.5u l=2.6u
XMl3 nload psrc l3 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XRl4 vdd l4 vss rhigh w=0.5u l=2.6u
XMl4 nload psrc l4 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XMload nload nload load_source vss sg13_lv_nmos w=4u l=0.5u ng=1 ; a tenth of the inter-stage sink
XRload load_source vss vss rsil w=0.5u l=214u ; 3 kOhm, ten times the sink's degeneration

* PTAT CORE
* Fingers stay at 8 um or less. Single fingers much wider than 10 um do not
* scale with width in the kit model.
XMpa core_gate core_gate vdd vdd sg13_lv_pmos w=24u l=1u ng=3 ; 26 uA, moderate inversion
XMpb core_diode core_gate core_top vdd sg13_lv_pmos w=192u l=1u ng=24 ; 8 times XMpa
XRx vdd core_top vss rsil w=1u l=500u ; 3.5 kOhm, delta VSG of 0.12 V
XMna core_mid_a core_diode vss vss sg13_lv_nmos w=15u l=1u ng=3 ; 2 uA/um
XMnac core_gate core_diode core_mid_a vss sg13_lv_nmos w=60u l=1u ng=12 ; self-cascode, 4 times wider
XMnb core_mid_b core_diode vss vss sg13_lv_nmos w=15u l=1u ng=3 ; matches XMna
XMnbc core_diode core_diode core_mid_b vss sg13_lv_nmos w=60u l=1u ng=12 ; matches XMnac

* REFERENCE DROP
* The drop from vdd to node drop is the core's delta VSG plus the drop across XRdrop.
* rhigh falls and rsil rises with temperature, so the rhigh share flattens the
* PTAT slope of I1 R1.
XRdrop core_top drop vss rhigh w=1u l=6.5u ; 9 kOhm, about 40% of the drop
XMcmpref compare_gate compare_gate drop vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; 0.5 uA/um, low VSG for sink headroom
XMload1 load_mid1 core_diode vss vss sg13_lv_nmos w=5u l=1u ng=1 ; one third of XMnb
XMload1c compare_gate core_diode load_mid1 vss sg13_lv_nmos w=20u l=1u ng=4 ; self-cascode

* REPLICA LOOP
* XRup and XRdown together equal 24 strips of 2 um by 85 um rsil, and R1 is 1.53
* such strips, so I1 R1 is 1.53 times the replica's drop and follows the reference
* drop whatever the rsil sheet resistance. XMcmp senses the tap, so a 0.2 V drop
* gives 0.27 V across the replica and 0.38 V of I1 R1 (M1's drain sits lower than
* the replica's, so channel-length modulation takes a little of the 1.53).
XRup vdd replica_tap vss rsil w=2u l=1522u ; 74% of the replica load
XRdown replica_tap replica_drain vss rsil w=2u l=537u ; rest of 24 strips
XMrep replica_drain vbst vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; one M1 finger, 37.5 uA
XMcmp vbst compare_gate replica_tap vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; matches XMcmpref
XMload2 load_mid2 core_diode vss vss sg13_lv_nmos w=5u l=1u ng=1 ; matches XMload1
XMload2c vbst core_diode load_mid2 vss sg13_lv_nmos w=20u l=1u ng=4 ; matches XMload1c
XMreturn replica_tap core_gate vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ; one third of XMpa, cancels XMcmp current in XRup
XCvbst vbst vss cap_cmim w=26u l=26u ; 1 pF, phase margin above 70 degrees

* START-UP
XRsup vdd sup vss rhigh w=0.5u l=2.6u ; degeneration, as in every source unit
XMsup start psrc sup vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; source unit, 10 uA
XMsdet start core_diode vss vss sg13_lv_nmos w=30u l=1u ng=6 ; twice the core current, beats XMsup
XMkick core_gate start vss vss sg13_lv_nmos w=1u l=1u ng=1 ; small, off once the core runs

* WIRE LOADS
XCw1 mirror_mid vss cparasitic c=5f
XCw2 core_gate vss cparasitic c=5f
XCw3 core_top vss cparasitic c=5f
XCw4 core_diode vss cparasitic c=5f
XCw5 core_mid_a vss cparasitic c=5f
XCw6 core_mid_b vss cparasitic c=5f
XCw7 drop vss cparasitic c=5f
XCw8 compare_gate vss cparasitic c=5f
XCw9 load_mid1 vss cparasitic c=5f
XCw10 replica_tap vss cparasitic c=5f
XCw11 replica_drain vss cparasitic c=5f
XCw12 load_mid2 vss cparasitic c=5f
XCw13 start vss cparasitic c=5f
XCw14 src1 vss cparasitic c=2f
XCw15 src2 vss cparasitic c=2f
XCw16 sup vss cparasitic c=2f
XCw17 nload vss cparasitic c=5f
XCw18 load_source vss cparasitic c=2f
XCw19 l1 vss cparasitic c=2f
XCw20 l2 vss cparasitic c=2f
XCw21 l3 vss cparasitic c=2f
XCw22 l4 vss cparasitic c=2f
.ends
