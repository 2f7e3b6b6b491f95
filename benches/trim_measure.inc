* RESPONSE
ac dec 40 1e6 1e10
let zt = mag(v(out))
meas ac zt_midband find zt at=10e6
let corner_level = zt_midband/sqrt(2)
meas ac bw_hz when zt=corner_level fall=1 from=10e6
meas ac zt_highest max zt from=10e6 to=10e9

* PULSE
* Both extremes are printed, and the overshoot is read from the one beyond the
* plateau in the step's own direction.
tran 5p 30n
meas tran rest avg v(out) from=3n to=5n
meas tran plateau avg v(out) from=20n to=25n
meas tran lowest min v(out) from=5n to=25n
meas tran highest max v(out) from=5n to=25n
