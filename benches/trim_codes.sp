trim_array resistance from a to d at codes 0, 8 and 15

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
Xcode8 cm d8 vss vss vss vdd vdd vss trim_array
Xcode15 cm d15 vdd vdd vdd vdd vdd vss trim_array
Vcode0 high d0 0
Vcode8 high d8 0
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
let r_code0_ohm = 1m/i(vcode0)
let r_code8_ohm = 1m/i(vcode8)
let r_code15_ohm = 1m/i(vcode15)
print r_code0_ohm r_code8_ohm r_code15_ohm

* Both ranges print as range_db, so the row holds each of them.
let range_db = 20*log10(r_code15_ohm/r_code8_ohm)
print range_db
let range_db = 20*log10(r_code8_ohm/r_code0_ohm)
print range_db
.endc

.end
