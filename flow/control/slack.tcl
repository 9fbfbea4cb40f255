# SLACK AT EACH CORNER
# The stock reports give only the worst slack over both corners.
set stream [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $stream "corner $corner"
  puts $stream "worst slack max [format %.4f [worst_slack -max -corner $corner]]"
  puts $stream "worst slack min [format %.4f [worst_slack -min -corner $corner]]"
}
close $stream
