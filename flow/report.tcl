# ----------------------------------------------------------------------------
# report.tcl  Slack of the routed trim logic at one corner
# ----------------------------------------------------------------------------

# The corner comes from FLOW_CORNER and FLOW_LIB, so that each corner is timed
# alone in its own session, with the derates of the committed SDC.

read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_SPEF)

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "flow corner $::env(FLOW_CORNER) setup [format %.4f [worst_slack -max]]"
puts "flow corner $::env(FLOW_CORNER) hold [format %.4f [worst_slack -min]]"

# ----------------------------------------------------------------------------
# Antennas
# ----------------------------------------------------------------------------

puts "flow corner $::env(FLOW_CORNER) antennas [check_antennas]"
