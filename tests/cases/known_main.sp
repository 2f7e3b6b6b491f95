* atrgc13 known answer for the main bench's start-up, power and pulse
.param vdd=1.2 supply_ohm=480 out_offset=0 rest_level=0.456 startup_tau=0.5u
.param pulse_amplitude=50m pulse_overshoot=0.1 pulse_ramp=1n

* SUPPLY AND LOAD
Vdd vdd 0 pwl(0 0 0.1u 0 0.2u {vdd})
Rsupply vdd 0 {supply_ohm}

* OUTPUT
* A single pole gives the start-up. The pulse is piecewise linear, which makes
* its settling time exact. It ramps past its flat top by pulse_overshoot and
* back in two equal ramps.
Vstartup startup_drive 0 pwl(0 0 0.1u 0 {0.1u + 1p} {rest_level})
Rstartup startup_drive startup_node {startup_tau/1n}
Cstartup startup_node 0 1n
Vpulse pulse_node 0 pwl(0 0 30.5u 0 {30.5u + pulse_ramp} {-pulse_amplitude*(1 + pulse_overshoot)} {30.5u + 2*pulse_ramp} {-pulse_amplitude})
Bout out 0 v=v(startup_node) + v(pulse_node) + out_offset

.control
set num_threads=1
tran 1n 31u
.include ../../benches/main_measure.inc
.endc
.end
