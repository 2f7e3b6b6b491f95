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
* The search starts at 12 us, so start-up can be measured past its 10 us limit.
meas tran out_final find v(out) at=11.9u
let settle_error = abs(v(out) - out_final)/out_final
let ramp_us = time*1e6 - 0.1
meas tran startup_us find ramp_us when settle_error=0.01 cross=last from=0.1u to=11.9u
let supply_power = -i(Vdd)*v(vdd)
meas tran idle_power avg supply_power from=29.8u to=30.4u
let power_mw = idle_power*1e3
meas tran base avg v(out) from=30.497u to=30.5u
meas tran plateau avg v(out) from=30.503u to=30.505u
let pulse_mv = (base - plateau)*1e3
* Settling from the start of the falling edge to within 1% of the flat top
let pulse_error = abs(v(out) - plateau)/(base - plateau)
meas tran settled when pulse_error=0.01 cross=last from=30.5u to=30.505u
let settle_ns = (settled - 30.5u)*1e9
meas tran b0 find v(c0) at=30.4u
meas tran b1 find v(c1) at=30.4u
meas tran b2 find v(c2) at=30.4u
meas tran b3 find v(c3) at=30.4u
meas tran finish find v(finished) at=30.4u
meas tran reject find v(rejected) at=30.4u
let code = floor(8*b3 + 4*b2 + 2*b1 + b0 + 0.5)
echo "pulse_mv = $&pulse_mv"
echo "power_mw = $&power_mw"
echo "settle_ns = $&settle_ns"
echo "code = $&code"
let out_of_range = floor(reject + 0.5)
echo "out_of_range = $&out_of_range"
.endc
.end
