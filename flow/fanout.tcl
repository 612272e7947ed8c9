# ------------------------------------------------------------------------------
# fanout.tcl    fanout repair after the antenna diodes
# ------------------------------------------------------------------------------

# The diodes are loads like any other pin, so repair_design buffers every net
# that they took past the limit. The moved cells are legalised and their nets
# routed again, as the global route step does after its own repairs.
log_cmd estimate_parasitics -global_routing
repair_design_helper

log_cmd global_route -start_incremental
log_cmd detailed_placement
log_cmd global_route -end_incremental \
  -congestion_report_file $::env(REPORTS_DIR)/congestion_post_fanout.rpt

check_placement -verbose
log_cmd estimate_parasitics -global_routing
