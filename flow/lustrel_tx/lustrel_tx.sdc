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
# launch edge and this block's clock tree share half a period. The 0.3 ns
# either side is an allowance, not a measured figure, for the setup and hold
# of ser8's capture latches behind their two CK250 inverters.
set ser_outputs [get_ports {ser_word[*]}]

set_output_delay -clock ck250 -clock_fall -max  0.3 $ser_outputs
set_output_delay -clock ck250 -clock_fall -min -0.3 $ser_outputs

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
bound_crossing [get_ports rst_n] [get_cells ser_reset.stages*] $ck250_period
