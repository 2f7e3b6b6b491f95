* atrgc13 overload: 1 mA for 2 ns at code 8

.include ../cells/atrgc13.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u

.include frontend.inc
Iover 0 pd pulse(0 1m 50n 200p 200p 1.8n 10u)

* CODE 8
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}

.control
save v(out) v(in)
* Steps of up to 100 ps let the quiet tail run in a minute; at typ the
* recovery read 0.02 ns shorter than on a 10 ps grid.
tran 10p 1.05u 0 100p
.include overload_measure.inc
meas tran in_peak_v max v(in) from=50n to=100n
echo "in_peak_v = $&in_peak_v"
.endc
.end
