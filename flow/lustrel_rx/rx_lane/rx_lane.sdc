# ------------------------------------------------------------------------------
# rx_lane.sdc    clocks and port budgets of one hardened lane
# ------------------------------------------------------------------------------

current_design rx_lane

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set core_period 8.0
set ckw_period  4.0

create_clock -name clk -period $core_period [get_ports clk]
create_clock -name ckw -period $ckw_period  [get_ports ckw]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Core ports
# ------------------------------------------------------------------------------

# Every port but the des8 word belongs to clk, and lustrel_rx's own registers
# and ports sit on the far side, so each side keeps the same 30 % of the
# period that lustrel_rx gives its ports. The budgets count from the mean
# arrival of clk at the lane's registers, as in lustrel_rx.sdc.
set core_inputs [list]
foreach port [all_inputs] {
  set name [get_full_name $port]
  if {$name ni {clk ckw} && ![string match {w\[*} $name]} { lappend core_inputs $port }
}
set core_outputs [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max [expr {0.3 * $core_period}] $core_inputs
set_input_delay  {*}$outside -min 0.0                         $core_inputs
set_output_delay {*}$outside -max [expr {0.3 * $core_period}] $core_outputs
set_output_delay {*}$outside -min 0.0                         $core_outputs

# ------------------------------------------------------------------------------
# des8 word
# ------------------------------------------------------------------------------

# w changes after the falling edge of CKW and is taken on the rising edge,
# 0.15 to 0.38 ns after the edge as in lustrel_rx.sdc.
set_input_delay -clock ckw -clock_fall -max 0.38 [get_ports {w[*]}]
set_input_delay -clock ckw -clock_fall -min 0.15 [get_ports {w[*]}]

# ------------------------------------------------------------------------------
# Crossing between CKW and clk
# ------------------------------------------------------------------------------

# CKW has no known phase to clk. Only the paths named here cross: the Gray
# pointers, the FIFO memory read, the reset of the CKW synchroniser from the
# lane's reset and its FIFO reset, and the FIFO overflow flag into its
# synchroniser. Each is held to one CKW period without clock latency, so the
# pointer bits arrive within one count of each other. Any other path between
# the clocks is timed as a synchronous one. A name that finds no cell stops
# the flow.
proc bound_crossing {from to limit} {
  if {[llength $from] == 0 || [llength $to] == 0} {
    error "a crossing path of rx_lane.sdc names no cell"
  }
  set_max_delay -ignore_clock_latency -from $from -to $to $limit
  set_min_delay -ignore_clock_latency -from $from -to $to 0.0
}

foreach {launch capture} {
  crossing.write_gray*    crossing.write_gray_r1*
  crossing.memory*        crossing.rdata*
  crossing.read_gray*     crossing.read_gray_w1*
  crossing.overflow*      overflow_sync.stages*
  sequencer.fifo_reset*   ckw_reset.stages*
} {
  bound_crossing [get_cells $launch] [get_cells $capture] $ckw_period
}
bound_crossing [get_ports rst_n] [get_cells ckw_reset.stages*] $ckw_period
