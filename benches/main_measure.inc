* START-UP
* The search starts at 12 us, so start-up can be measured past its 10 us limit.
meas tran out_final find v(out) at=11.9u
let settle_error = abs(v(out) - out_final)/out_final
let ramp_us = time*1e6 - 0.1
meas tran startup_us find ramp_us when settle_error=0.01 cross=last from=0.1u to=11.9u

* IDLE POWER
let supply_power = -i(Vdd)*v(vdd)
meas tran idle_power avg supply_power from=29.8u to=30.4u
let power_mw = idle_power*1e3

* PULSE
meas tran base avg v(out) from=30.497u to=30.5u
meas tran plateau avg v(out) from=30.503u to=30.505u
let pulse_mv = (base - plateau)*1e3
* Settling is counted from the start of the edge to within 1% of the flat
* top. The step is taken by its size, so a rising pulse settles the same way.
let pulse_error = abs(v(out) - plateau)/abs(base - plateau)
meas tran settled when pulse_error=0.01 cross=last from=30.5u to=30.505u
let settle_ns = (settled - 30.5u)*1e9
echo "pulse_mv = $&pulse_mv"
echo "power_mw = $&power_mw"
echo "settle_ns = $&settle_ns"
