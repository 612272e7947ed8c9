# ------------------------------------------------------------------------------
# lustrel_tx.sdc    clocks and port budgets of lustrel_tx
# ------------------------------------------------------------------------------

current_design lustrel_tx

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set core_period  8.0
set ck250_period 4.0

create_clock -name clk   -period $core_period  [get_ports clk]
create_clock -name ck250 -period $ck250_period [get_ports ck250]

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
#   ser_word      ser8's capture latch, 1.6u/0.8u of gate, 3.5 fF
set core_load 0.016
set ser_load  0.019

set_load $core_load [get_ports {tx_ready reg_rdata[*]}]
set_load $ser_load  [get_ports {ser_word[*]}]

# The core's own cells are not part of this design, so the kit's weakest
# buffer drives its data ports and sg13g2_buf_4 its clock, which the flow's
# own trees build from sg13g2_buf_16. tx_div drives CK250 with 12u/24u, about
# sg13g2_buf_16, but shares it with the slice route and 17 ser8 inputs
# (about 0.3 pF), so sg13g2_buf_8 stands in.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n tx_data[*] reg_addr[*] reg_wdata[*] reg_we}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports ck250]

# ------------------------------------------------------------------------------
# Core ports
# ------------------------------------------------------------------------------

set core_inputs  [get_ports {rst_n tx_data[*] reg_addr[*] reg_wdata[*] reg_we}]
set core_outputs [get_ports {tx_ready reg_rdata[*]}]

# The budgets count from the mean arrival of clk at the registers, so the
# core tree is not charged to the ports. Before the tree this is the clock
# edge itself.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max [expr {0.3 * $core_period}] $core_inputs
set_input_delay  {*}$outside -min 0.0                         $core_inputs
set_output_delay {*}$outside -max [expr {0.3 * $core_period}] $core_outputs
set_output_delay {*}$outside -min 0.0                         $core_outputs

# ------------------------------------------------------------------------------
# ser8 word
# ------------------------------------------------------------------------------

# ser8 takes ser_word on the falling edge of CK250 at its own pins, so the
# launch edge and this block's clock tree share half a period. Behind their
# two CK250 inverters the capture latches take a data edge that reaches the
# pin up to 16 to 22 ps (rising) and 28 to 63 ps (falling) after that edge
# (ser8 bench at fast and slow, schematic). The window is rounded outwards
# to end at the edge and open 70 ps after it.
set ser_outputs [get_ports {ser_word[*]}]
set ser_setup   0.0
set ser_hold    0.07

set_output_delay -clock ck250 -clock_fall -max $ser_setup         $ser_outputs
set_output_delay -clock ck250 -clock_fall -min [expr {-$ser_hold}] $ser_outputs

# ------------------------------------------------------------------------------
# Crossing between clk and CK250
# ------------------------------------------------------------------------------

# The two clocks are frequency-locked with no known phase. Only the paths
# named here cross: the Gray pointers, the FIFO memory read, the reset of the
# CK250 synchroniser and the FIFO underflow flag into its synchroniser. Each
# is held to one CK250 period without clock latency, so the pointer bits
# arrive within one count of each other. Any other path between the clocks is
# timed as a synchronous one. A name that finds no cell stops the flow.
proc bound_crossing {from to limit} {
  if {[llength $from] == 0 || [llength $to] == 0} {
    error "a crossing path of lustrel_tx.sdc names no cell"
  }
  set_max_delay -ignore_clock_latency -from $from -to $to $limit
  set_min_delay -ignore_clock_latency -from $from -to $to 0.0
}

foreach {launch capture} {
  crossing.write_gray*   crossing.write_gray_r1*
  crossing.memory*       crossing.rdata*
  crossing.read_gray*    crossing.read_gray_w1*
  crossing.underflow*    underflow_sync.stages*
} {
  bound_crossing [get_cells $launch] [get_cells $capture] $ck250_period
}
bound_crossing [get_cells core_reset.stages*] [get_cells ser_reset.stages*] $ck250_period
