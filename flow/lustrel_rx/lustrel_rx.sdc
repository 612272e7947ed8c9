# ------------------------------------------------------------------------------
# lustrel_rx.sdc    clocks and port budgets of lustrel_rx
# ------------------------------------------------------------------------------

current_design lustrel_rx

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set lanes       16
set core_period 8.0
set ckw_period  4.0

create_clock -name clk -period $core_period [get_ports clk]
for {set lane 0} {$lane < $lanes} {incr lane} {
  create_clock -name ckw$lane -period $ckw_period [get_ports "ckw\[$lane\]"]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Core ports
# ------------------------------------------------------------------------------

set core_inputs  [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]
set core_outputs [get_ports {code[*] trim0[*] trim1[*] cal[*] des_rstb[*] rx_data[*] rx_valid[*] reg_rdata[*]}]

# The budgets count from the mean arrival of clk at the registers, so the
# 15-level core tree is not charged to the ports. Before the tree this is
# the clock edge itself.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max [expr {0.3 * $core_period}] $core_inputs
set_input_delay  {*}$outside -min 0.0                         $core_inputs
set_output_delay {*}$outside -max [expr {0.3 * $core_period}] $core_outputs
set_output_delay {*}$outside -min 0.0                         $core_outputs

# ------------------------------------------------------------------------------
# des8 words
# ------------------------------------------------------------------------------

# w changes after the falling edge of its lane's CKW and is taken on the
# rising edge. The des8 bench gave 157 to 180 ps at fast and 324 to 376 ps at
# slow, rounded outwards here.
set word_min 0.15
set word_max 0.38

for {set lane 0} {$lane < $lanes} {incr lane} {
  set word [list]
  for {set bit 0} {$bit < 8} {incr bit} {
    lappend word "w\[[expr {8 * $lane + $bit}]\]"
  }
  set_input_delay -clock ckw$lane -clock_fall -max $word_max [get_ports $word]
  set_input_delay -clock ckw$lane -clock_fall -min $word_min [get_ports $word]
}

# ------------------------------------------------------------------------------
# Crossings between CKW and clk
# ------------------------------------------------------------------------------

# Each lane's CKW has no known phase to clk. The lanes keep their own
# crossings inside (rx_lane.sdc), so here only the core reset crosses, into
# each lane's CKW synchroniser. It is held to one CKW period without clock
# latency. Any other path between the clocks is timed as a synchronous one.
set reset_stages [get_cells core_reset.stages*]
if {[llength $reset_stages] == 0} {
  error "the reset crossing of lustrel_rx.sdc names no cell"
}
for {set lane 0} {$lane < $lanes} {incr lane} {
  set_max_delay -ignore_clock_latency -from $reset_stages -to [get_clocks ckw$lane] $ckw_period
  set_min_delay -ignore_clock_latency -from $reset_stages -to [get_clocks ckw$lane] 0.0
}
