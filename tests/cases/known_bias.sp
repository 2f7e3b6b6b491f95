* atrgc13 known answer for the bias bench's loop step
.param rest_level=0.4985 loop_step=4.7m damping=0.5 natural_hz=1meg
.param two_pi=6.283185307179586
.param loop_henry={1/((two_pi*natural_hz)*(two_pi*natural_hz)*1n)}

* SECOND-ORDER STEP AT 8 US
Vstep step_drive 0 pwl(0 {rest_level} 8u {rest_level} {8u + 1p} {rest_level + loop_step})
Rloop step_drive loop_mid {2*damping*sqrt(loop_henry/1n)}
Lloop loop_mid vbst {loop_henry}
Cloop vbst 0 1n

.control
set num_threads=1
tran 2n 28u
.include ../../benches/bias_measure.inc
.endc
.end
