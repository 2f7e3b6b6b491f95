* atrgc13 main: power-up, trim search against the tester, then 20 uA pulses

.include ../cells/atrgc13.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 pwl(0 0 0.1u 0 0.2u {vdd})
Vss vss 0 0
Biref vdd iref i=20u*min(1, v(vdd)/{vdd})

.include frontend.inc
.include tester.inc
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_search_cosim.vvp"]

* PULSES AFTER TRIM
Ipulse 0 pd pulse(0 20u 30.5u 200p 200p 4.8n 2u)

.control
save v(out) v(in) i(Vdd) v(vdd) v(finished) v(c0) v(c1) v(c2) v(c3) v(held_low) v(held_high) v(rejected)
tran 1n 31u
.include main_measure.inc

* TRIM CODE AND FLAG
meas tran b0 find v(c0) at=30.4u
meas tran b1 find v(c1) at=30.4u
meas tran b2 find v(c2) at=30.4u
meas tran b3 find v(c3) at=30.4u
meas tran finish find v(finished) at=30.4u
meas tran reject find v(rejected) at=30.4u
let code = floor(8*b3 + 4*b2 + 2*b1 + b0 + 0.5)
echo "code = $&code"
let out_of_range = floor(reject + 0.5)
echo "out_of_range = $&out_of_range"
.endc
.end
