* atrgc13 known answer for the trim bench's response, two poles
.param zt_ohm=2512 natural_hz=500meg damping=0.5 pulse_current=20u
.param two_pi=6.283185307179586
.param filter_henry={1/((two_pi*natural_hz)*(two_pi*natural_hz)*1p)}

* SENSE RESISTOR AND SECOND-ORDER LOW-PASS
* pulse_current is drawn from sense, so a positive one gives a falling step as
* the macro does.
Itest 0 sense dc 0 ac 1
Ipulse sense 0 pulse(0 {pulse_current} 5n 1p 1p 20n 1u)
Rsense sense 0 {zt_ohm}
Edrive drive 0 sense 0 1
Rfilter drive filter_mid {2*damping*sqrt(filter_henry/1p)}
Lfilter filter_mid out {filter_henry}
Cfilter out 0 1p

.control
set num_threads=1
.include ../../benches/trim_measure.inc
.endc
.end
