# The stock final report keeps only the worst over all corners, so each
# corner's worst setup and hold slack is added to the finish metrics.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  utl::metric_float "timing__setup__ws__corner:$corner" $setup
  utl::metric_float "timing__hold__ws__corner:$corner" $hold
  puts $report "$corner setup $setup hold $hold"
}
close $report
