# Worst slack at each corner

# Run after the final extraction, so every corner is timed on the routed
# parasitics with the derates of the SDC
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $report w]
foreach corner $::env(CORNERS) {
    puts $channel "corner $corner"
    puts $channel "setup [format %.4f [sta::worst_slack -max -corner $corner]]"
    puts $channel "hold [format %.4f [sta::worst_slack -min -corner $corner]]"
}
close $channel
puts "corner slacks written to $report"
