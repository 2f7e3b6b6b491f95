Trim search co-simulation against a behavioural tester

* TESTER STAND-IN VALUES
* The part sits 1.2 dB above the 68 dBohm target at code 8.
.param zt_base = 2260
.param zt_lsb = 78
.param zt_target = 2512
.param test_current = 20u
.param threshold = {test_current * zt_target}
.csparam expected = {max(0, min(15, floor((zt_target - zt_base) / zt_lsb)))}

* CLOCK, RESET AND START
vclock clock_level 0 pulse(0 1.2 50n 1n 1n 49n 100n)
vreset reset_level 0 pwl(0 0 300n 0 301n 1.2)
vstart start_level 0 pwl(0 0 1u 0 1.001u 1.2 1.3u 1.2 1.301u 0)
astimulus [clock_level reset_level start_level] [clk rst_n start] stimulus_bridge
.model stimulus_bridge adc_bridge in_low=0.5 in_high=0.7 rise_delay=1n fall_delay=1n

* TRIM LOGIC
* Build the image first (make cosim). With the file missing, ngspice
* only warns about the port counts and then stalls.
asearch [step_high start rst_n clk] [out_of_range done sample force_hi code3 code2 code1 code0] trim
.model trim d_cosim simulation="ivlng" sim_args=["build/trim_search_cosim.vvp"]

* CODE AND STATUS TO ANALOG
aoutputs [code3 code2 code1 code0 done sample force_hi out_of_range] [trim3 trim2 trim1 trim0 done_level sample_level force_level reject_level] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n

* STEP AND COMPARATOR
bstep step 0 v = {test_current} * ({zt_base} + {zt_lsb} * (8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / 1.2)
vthreshold threshold 0 {threshold}
acompare [%vd(step threshold)] [step_high] compare_bridge
.model compare_bridge adc_bridge in_low=0 in_high=0 rise_delay=20n fall_delay=20n

.control
set num_threads=1
tran 10n 20u

* RESULT
* Comparisons use gt, because > would redirect the output of let.
let last = length(time) - 1
let code = (v(trim3)[last] gt 0.6) * 8 + (v(trim2)[last] gt 0.6) * 4 + (v(trim1)[last] gt 0.6) * 2 + (v(trim0)[last] gt 0.6)
let sampled = v(sample_level) gt 0.6
let rises = (sampled[1,last] - sampled[0,last - 1]) gt 0.5
let samples = floor(mean(rises) * last + 0.5)
let finished = v(done_level)[last] gt 0.6
let rejected = v(reject_level)[last] gt 0.6
echo "code = $&code"
echo "expected = $&expected"
echo "samples = $&samples"
echo "done = $&finished"
echo "out_of_range = $&rejected"

* Four trials and the check trial, two samples each.
let passed = (code eq expected) and (samples eq 10) and finished and (rejected eq 0)
if passed eq 0
  echo "cosim_search failed"
  quit 1
end
.endc
.end
