# the flow writes its sdc files without set_timing_derate, so the routed
# design is timed again here against the source sdc, one corner at a time
read_db $::env(RESULTS_DIR)/6_final.odb
foreach library $::env(GOOSE_LIB_FILES) {
  read_liberty $library
}
read_sdc $::env(GOOSE_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay min_max -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit
