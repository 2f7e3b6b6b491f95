* bias block: unit currents, booster bias I1 R1 and start-up from a supply ramp

.include ../cells/bias.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vss vss 0 0
Vblock vdd block_vdd 0
Biref vdd iref i=20u*min(1, max(0, v(vdd))/{vdd})

Xdut iref vbst nsnk psrc nload block_vdd vss bias

* BOOSTER LOAD, AS IN RGC_INPUT
* Cc's far end is the input node, which sits at a fixed level, so it goes to vss here.
Vi1 vdd r1_top 0
XR1 r1_top d1 vss rsil w=2u l=124u
XM1 d1 g1 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
XRb g1 vbst vss rhigh w=0.5u l=28u
XCc g1 vss cap_cmim w=44u l=44u

* REPLICA LOOP DISTURBANCE
* A 1 uA step into vbst at 8 us. The overshoot of vbst past its new settled
* level gives the loop's damping (10% for a phase margin of about 60 degrees).
Istep 0 vbst pulse(0 1u 8u 1n 1n 30u 60u)

* ONE UNIT OF EACH LINE AT 0.6 V
Vsink sink_drain 0 0.6
XMsink sink_drain nsnk vss vss sg13_lv_nmos w=5u l=1u ng=1
Vsource source_drain 0 0.6
XRsource vdd source_top vss rhigh w=0.5u l=2.6u
XMsource source_drain psrc source_top vdd sg13_lv_pmos w=2u l=0.5u ng=1

.control
op
let i1_ua = i(Vi1)*1e6
let i1r1_v = v(vdd) - v(d1)
let insnk_ua = -i(Vsink)*1e6
let ipsrc_ua = i(Vsource)*1e6
let vbst_v = v(vbst)
let ibias_ua = i(Vblock)*1e6
echo "i1_ua = $&i1_ua"
echo "i1r1_v = $&i1r1_v"
echo "insnk_ua = $&insnk_ua"
echo "ipsrc_ua = $&ipsrc_ua"
echo "vbst_v = $&vbst_v"
echo "ibias_ua = $&ibias_ua"

save v(vbst) v(nsnk) v(psrc)
tran 2n 28u
meas tran vbst_final find v(vbst) at=5.9u
let settle_error = abs(v(vbst) - vbst_final)/vbst_final
meas tran startup when settle_error=0.01 cross=last from=0 to=5.9u
let startup_us = startup*1e6
echo "startup_us = $&startup_us"

.include bias_measure.inc
.endc
.end
