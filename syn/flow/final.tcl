# SLACK AT EACH CORNER
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "%s hold %.4f" $corner [worst_slack -corner $corner -min]]
}

# ANTENNA CHECK OF THE FINAL LAYOUT
puts $report "antenna_nets [check_antennas]"
close $report

# NETLIST WITH SUPPLIES, TAPS AND FILLERS
write_verilog -include_pwr_gnd $::env(RESULTS_DIR)/6_final_pwr.v
