* atrgc13 known answer for the trim bench's response, one pole
.param zt_ohm=2512 corner_hz=500meg pulse_current=20u
.param two_pi=6.283185307179586

* ONE POLE
* pulse_current is drawn from out, so a positive one gives a falling step as
* the macro does.
Itest 0 out dc 0 ac 1
Ipulse out 0 pulse(0 {pulse_current} 5n 1p 1p 20n 1u)
Rzt out 0 {zt_ohm}
Czt out 0 {1/(two_pi*corner_hz*zt_ohm)}

.control
set num_threads=1
.include ../../benches/trim_measure.inc
.endc
.end
