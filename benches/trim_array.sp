trim_array resistance at every code and node capacitance at code 8

Vdd vdd 0 {vdd}
Vss vss 0 0

* COMMON MODE
* a and d sit one PMOS VSG below vdd. A diode at the inter-stage density
* (5 uA/um, L = 0.13 um) follows process, supply and temperature, so the deck
* needs no level per corner.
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

* NODE CAPACITANCE AT CODE 8
Xdrive_a drive_a_a drive_a_d vss vss vss vdd vdd vss trim_array
Vdrive_a drive_a_a cm dc 0 ac 1
Vhold_a drive_a_d cm dc 0
Xdrive_d drive_d_a drive_d_d vss vss vss vdd vdd vss trim_array
Vdrive_d drive_d_d cm dc 0 ac 1
Vhold_d drive_d_a cm dc 0

.control
set num_threads=1
op
let vcm = v(cm)
print vcm

let r = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let r[$code] = 1m/i(vcode$code)
  let r_code$code = r[$code]
  print r_code$code
end

let range_up_db = 20*log10(r[15]/r[8])
let range_down_db = 20*log10(r[8]/r[0])
let step = 20*log10(r[1,15]/r[0,14])
let max_step_db = vecmax(abs(step))
let min_step_db = vecmin(step)
print range_up_db range_down_db max_step_db min_step_db

* c_a and c_d are the shunt arms of the pi model, c_ad its bridge, which
* holds the damping capacitor less the distributed legs.
ac lin 1 100meg 100meg
let omega = 2*pi*100e6
let c_a_ff = -1e15*imag(i(vdrive_a) + i(vhold_a))/omega
let c_d_ff = -1e15*imag(i(vdrive_d) + i(vhold_d))/omega
let c_ad_ff = 1e15*imag(i(vhold_a))/omega
print c_a_ff c_d_ff c_ad_ff
.endc

.end
