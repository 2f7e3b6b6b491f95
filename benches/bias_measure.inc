* LOOP STEP
meas tran vbst_rest avg v(vbst) from=7.5u to=8u
meas tran vbst_settled avg v(vbst) from=27.5u to=28u
meas tran vbst_highest max v(vbst) from=8u to=28u
meas tran vbst_lowest min v(vbst) from=8u to=28u
let loop_step = vbst_settled - vbst_rest
let loop_step_mv = 1e3*loop_step
* The overshoot is taken past the settled level in the step's own direction,
* so a falling step is judged by its dip. No step at all fails on the division.
let vbst_beyond = (loop_step gt 0)*(vbst_highest - vbst_settled) + (loop_step lt 0)*(vbst_settled - vbst_lowest)
let loop_overshoot_pct = 100*max(vbst_beyond, 0)/abs(loop_step)
let level_90 = vbst_rest + 0.9*loop_step
meas tran loop_settle when v(vbst)=level_90 cross=1 from=8u to=28u
let loop_settle_us = loop_settle*1e6 - 8
echo "loop_step_mv = $&loop_step_mv"
echo "loop_overshoot_pct = $&loop_overshoot_pct"
echo "loop_settle_us = $&loop_settle_us"
