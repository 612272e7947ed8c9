# ------------------------------------------------------------------------------
# fanout.tcl    fanout repair after the antenna diodes
# ------------------------------------------------------------------------------

# The diodes are loads like any other pin, so repair_design buffers every net
# that they took past the limit. The moved cells are legalised and their nets
# routed again, as the global route step does after its own repairs.
# The antenna repair after the detailed route adds its diodes after this
# step, so nets are repaired to a fanout of 6 here and two diodes still fit
# under the Liberty's 8, which the final report holds again.
log_cmd estimate_parasitics -global_routing
set_max_fanout 6 [current_design]
repair_design_helper
set_max_fanout 8 [current_design]

log_cmd global_route -start_incremental
log_cmd detailed_placement
log_cmd global_route -end_incremental \
  -congestion_report_file $::env(REPORTS_DIR)/congestion_post_fanout.rpt

check_placement -verbose
log_cmd estimate_parasitics -global_routing
