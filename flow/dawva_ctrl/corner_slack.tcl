# Worst slack of dawva_ctrl at each corner

# Write one line for each check and corner
set report [open $::env(REPORTS_DIR)/6_corner_slack.txt w]
foreach corner $::env(CORNERS) {
  puts $report "setup $corner [format %.4f [worst_slack -corner $corner -max]]"
  puts $report "hold $corner [format %.4f [worst_slack -corner $corner -min]]"
}
close $report
