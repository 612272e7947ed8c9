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
# Clock uncertainty and port environment
# ------------------------------------------------------------------------------

# The model bench puts 12.6 to 37.0 ps peak to peak of supply-induced shift on
# the forwarded clock over the locked corners (CI run of commit 8d84d8a, 37.0
# at slow_cold). That worst figure with a margin of 1.5 is 55.5 ps, set as
# 60 ps on every clock for setup and for hold.
set clock_jitter 0.060

set_clock_uncertainty -setup $clock_jitter [all_clocks]
set_clock_uncertainty -hold  $clock_jitter [all_clocks]

# Loads in pF from the slow Liberty and the kit's gates (sg13g2_inv_1 gives
# 2.70 fF for 1.86 um of gate, so 1.45 fF/um), each with the 15 fF route
# from the logic to the slice of the startup bench.
#   core ports    sg13g2_dfrbpq_1 D, 1.35 fF
#   code          dly_sc's bit 6 code inverter, 3u/6u, 13.1 fF
#   trim0, trim1  rx_slicer's bit 4: sg13g2_inv_1, two sg13g2_nand2_1 and
#                 three sg13g2_nand2_2 B inputs, 24.3 fF
#   cal           rx_slicer's sg13g2_inv_1 and 40 um of switch gates, 60.8 fF
#   des_rstb      23 des_dff resets at 1.85 um, 61.8 fF
set core_load 0.016
set code_load 0.028
set trim_load 0.039
set cal_load  0.076
set rstb_load 0.077

set_load $core_load [get_ports {rx_data[*] rx_valid[*] reg_rdata[*]}]
set_load $code_load [get_ports {code[*]}]
set_load $trim_load [get_ports {trim0[*] trim1[*]}]
set_load $cal_load  [get_ports {cal[*]}]
set_load $rstb_load [get_ports {des_rstb[*]}]

# The core's own cells are not part of this design, so the kit's weakest
# buffer drives its data ports and sg13g2_buf_4 its clock, which the flow's
# own trees build from sg13g2_buf_16. des8 drives each word bit from a 0.6u/1u
# des_dff output, for which the kit has no weaker buffer than sg13g2_buf_1
# (0.74u/1.12u), and CKW from a 2u/4u inverter, for which sg13g2_buf_2
# (1.48u/2.24u) is the weaker stand-in.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {w[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {ckw[*]}]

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
