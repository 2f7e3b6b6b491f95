* TEST CURRENT INTO THE PHOTODIODE NODE
Btest 0 pd i=v(enable)*(5u + 20u*v(high))

* TRIM BITS AT FULL SWING
Bt0 t0 0 v=v(c0)*v(vdd)
Bt1 t1 0 v=v(c1)*v(vdd)
Bt2 t2 0 v=v(c2)*v(vdd)
Bt3 t3 0 v=v(c3)*v(vdd)

* TESTER
* Probe buffer, track-and-holds and comparator of the production tester.
Eprobe probe 0 out 0 1
Blow_hold track_low 0 v=v(sampled)*(1 - v(high))
Bhigh_hold track_high 0 v=v(sampled)*v(high)
Slow probe held_low track_low 0 hold_switch
Shigh probe held_high track_high 0 hold_switch
Chold_low held_low 0 1p
Chold_high held_high 0 1p
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
* The search ends up to one step below its threshold. A held code reads about
* 1 dB lower at 125 C and 1.08 V than at 27 C and 1.2 V, and about 0.6 dB higher
* at -40 C and 1.32 V, so 53.8 mV (68.6 dBohm of DC step) aims the trimmed 10 MHz
* value near 68.2 dBohm.
* benches/tester.svh gives the SystemVerilog benches the same currents and threshold.
Bcompare step_high_a 0 v=0.5 + 0.5*tanh((v(held_low) - v(held_high) - 53.8m)/0.2m)
Benable enable 0 v=1 - v(finished)

* LOGIC STIMULUS
Vclk clk_a 0 pulse(0 1 0 1n 1n 49n 100n)
Vrst rst_a 0 pwl(0 0 2u 0 2.01u 1)
Vstart start_a 0 pwl(0 0 12u 0 12.01u 1)

* SEARCH IN ICARUS
* The comparator bridge has no unknown band, so a step right at the threshold
* still reads as a decision, as the tester's latch would give.
Acompare [step_high_a] [step_high_d] to_decision
.model to_decision adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n)
Aadc [start_a rst_a clk_a] [start_d rst_d clk_d] to_logic
.model to_logic adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1n fall_delay=1n)
Asearch [step_high_d start_d rst_d clk_d] [reject_d done_d sample_d high_d c3_d c2_d c1_d c0_d] search
Adac [reject_d done_d sample_d high_d c3_d c2_d c1_d c0_d] [rejected finished sampled high c3 c2 c1 c0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
