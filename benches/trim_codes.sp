trim_array resistance from a to d and steps between adjacent codes

Vdd vdd 0 {vdd}
Vss vss 0 0

* COMMON MODE
* a and d sit one PMOS VSG below vdd, from a diode at the inter-stage density.
Xreplica replica replica vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
Ireplica replica vss 50u
.nodeset v(replica)=0.6
Ecm cm 0 replica 0 1
Vstep high cm 1m

* ONE ARRAY PER CODE
Xcode0 cm d0 vss vss vss vss vdd vss trim_array
Xcode1 cm d1 vdd vss vss vss vdd vss trim_array
Xcode2 cm d2 vss vdd vss vss vdd vss trim_array
Xcode3 cm d3 vdd vdd vss vss vdd vss trim_array
Xcode4 cm d4 vss vss vdd vss vdd vss trim_array
Xcode5 cm d5 vdd vss vdd vss vdd vss trim_array
Xcode6 cm d6 vss vdd vdd vss vdd vss trim_array
Xcode7 cm d7 vdd vdd vdd vss vdd vss trim_array
Xcode8 cm d8 vss vss vss vdd vdd vss trim_array
Xcode9 cm d9 vdd vss vss vdd vdd vss trim_array
Xcode10 cm d10 vss vdd vss vdd vdd vss trim_array
Xcode11 cm d11 vdd vdd vss vdd vdd vss trim_array
Xcode12 cm d12 vss vss vdd vdd vdd vss trim_array
Xcode13 cm d13 vdd vss vdd vdd vdd vss trim_array
Xcode14 cm d14 vss vdd vdd vdd vdd vss trim_array
Xcode15 cm d15 vdd vdd vdd vdd vdd vss trim_array
Vcode0 high d0 0
Vcode1 high d1 0
Vcode2 high d2 0
Vcode3 high d3 0
Vcode4 high d4 0
Vcode5 high d5 0
Vcode6 high d6 0
Vcode7 high d7 0
Vcode8 high d8 0
Vcode9 high d9 0
Vcode10 high d10 0
Vcode11 high d11 0
Vcode12 high d12 0
Vcode13 high d13 0
Vcode14 high d14 0
Vcode15 high d15 0

* Extraction leaves every resistor body as a floating node with only capacitance.
* A 1 TOhm shunt on every node gives them a DC path, so the operating point
* converges directly.
.option rshunt=1e12

.control
set num_threads=1
op
let level_mv = 1000*v(cm)
print level_mv
let r = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let r[$code] = 1m/i(vcode$code)
end
let r_code0_ohm = r[0]
let r_code8_ohm = r[8]
let r_code15_ohm = r[15]
print r_code0_ohm r_code8_ohm r_code15_ohm

let range_up_db = 20*log10(r[15]/r[8])
let range_down_db = 20*log10(r[8]/r[0])
print range_up_db range_down_db

let step = 20*log10(r[1,15]/r[0,14])
let max_step_db = vecmax(abs(step))
let min_step_db = vecmin(step)
print max_step_db min_step_db
.endc

.end
