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
#   slice ports   as lustrel_rx.sdc, where these pins reach the slice
set core_load 0.016
set code_load 0.028
set trim_load 0.039
set cal_load  0.076
set rstb_load 0.077

set lane_outputs [list]
foreach port [all_outputs] {
  if {![regexp {^(code|trim0|trim1)\[|^(cal|des_rstb)$} [get_full_name $port]]} { lappend lane_outputs $port }
}
set_load $core_load $lane_outputs
set_load $code_load [get_ports {code[*]}]
set_load $trim_load [get_ports {trim0[*] trim1[*]}]
set_load $cal_load  [get_ports cal]
set_load $rstb_load [get_ports des_rstb]

# Drivers as in lustrel_rx.sdc: the kit's weakest buffer for data and the
# des8 word, sg13g2_buf_4 for clk and sg13g2_buf_2 for CKW.
set lane_inputs [list]
foreach port [all_inputs] {
  if {[get_full_name $port] ni {clk ckw}} { lappend lane_inputs $port }
}
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $lane_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports ckw]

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
