# ---------------------------------------------------------------------------
# slack.tcl : worst setup and hold slack at one corner
# ---------------------------------------------------------------------------
set platform $::env(FLOW_HOME)/platforms/sky130hd
set results  $::env(ENNLUX_RESULTS)

read_lef     $platform/lef/sky130_fd_sc_hd.tlef
read_lef     $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(ENNLUX_LIB)
read_db      $results/6_final.odb
read_spef    $results/6_final.spef

set ::clock_tree_built 1
source $::env(ENNLUX_ROOT)/flow/constraint.sdc

# every path must be constrained, or its slack would be missing
check_setup -verbose

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
exit
