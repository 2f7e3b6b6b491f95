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

* ONE ARRAY, STEPPED THROUGH THE CODES
* The codes are set on one instance, so that a mismatch sample compares the
* same devices from code to code, as on a die.
Xarray cm d t0 t1 t2 t3 vdd vss trim_array
Vword word 0 0
Bt0 t0 0 v={vdd}*(floor((v(word) + 0.5)/1) - 2*floor((v(word) + 0.5)/2))
Bt1 t1 0 v={vdd}*(floor((v(word) + 0.5)/2) - 2*floor((v(word) + 0.5)/4))
Bt2 t2 0 v={vdd}*(floor((v(word) + 0.5)/4) - 2*floor((v(word) + 0.5)/8))
Bt3 t3 0 v={vdd}*floor((v(word) + 0.5)/8)
Vcode high d 0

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

dc Vword 0 15 1
let r = 1m/i(vcode)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let r_code$code = r[$code]
  print r_code$code
end

let range_up_db = 20*log10(r[15]/r[8])
let range_down_db = 20*log10(r[8]/r[0])
let step = 20*log10(r[1,15]/r[0,14])
let max_step_db = vecmax(abs(step))
let min_step_db = vecmin(step)
print range_up_db range_down_db max_step_db min_step_db

* c_a and c_d are the shunt arms of the pi model and c_ad its bridge.
ac lin 1 100meg 100meg
let omega = 2*pi*100e6
let c_a_ff = -1e15*imag(i(vdrive_a) + i(vhold_a))/omega
let c_d_ff = -1e15*imag(i(vdrive_d) + i(vhold_d))/omega
let c_ad_ff = 1e15*imag(i(vhold_a))/omega
print c_a_ff c_d_ff c_ad_ff
.endc

.end
