* atrgc13 known answer for the overload bench's recovery
.param rest_level=0.468 kick=0.3 recovery_tau=2n

* ONE POLE KICKED FOR 2 NS
* The current would lift out by kick in 2 ns with no discharge.
Vrest rest_drive 0 {rest_level}
Rout rest_drive out {recovery_tau/1p}
Cout out 0 1p
Iover 0 out pulse(0 {kick*1p/2n} 50n 1p 1p 2n 10u)

.control
set num_threads=1
tran 10p 1.05u 0 100p
.include ../../benches/overload_measure.inc
.endc
.end
