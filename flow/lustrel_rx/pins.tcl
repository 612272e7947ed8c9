# ------------------------------------------------------------------------------
# pins.tcl    lustrel_rx ports by lane column
# ------------------------------------------------------------------------------

# Each lane's slice ports are placed on the north edge over its macro and its
# rx_data and rx_valid on the south edge under it, in the middle eight tenths
# of its column. Shared ports go on the west edge. The flow sources this file
# inside a procedure, so its helpers are global.
set block  [ord::get_db_block]
set micron [[$block getTech] getLefUnits]
set core   [$block getCoreArea]
set die    [$block getDieArea]

set ::rx_left   [expr {double([$core xMin]) / $micron + $::env(LANE_SPACE_SIDE)}]
set ::rx_column [expr {(double([$core dx]) / $micron - 2 * $::env(LANE_SPACE_SIDE)) / 16}]
set height      [expr {double([$die dy]) / $micron}]

proc ::rx_bits {name first count} {
  set found [list]
  for {set bit $first} {$bit < $first + $count} {incr bit} {
    lappend found "$name\[$bit\]"
  }
  return $found
}

proc ::rx_lane_pins {lane buses} {
  set found [list]
  foreach {name size} $buses {
    lappend found {*}[::rx_bits $name [expr {$size * $lane}] $size]
  }
  return $found
}

# Lane ports
# buses by name and bits per lane
set slice {w 8 ckw 1 code 7 trim0 5 trim1 5 cal 1 des_rstb 1}
set words {rx_data 16 rx_valid 1}
for {set lane 0} {$lane < 16} {incr lane} {
  set start [expr {$::rx_left + $::rx_column * ($lane + 0.1)}]
  set end   [expr {$::rx_left + $::rx_column * ($lane + 0.9)}]
  set_io_pin_constraint -pin_names [::rx_lane_pins $lane $slice] \
    -region [format "top:%.2f-%.2f" $start $end]
  set_io_pin_constraint -pin_names [::rx_lane_pins $lane $words] \
    -region [format "bottom:%.2f-%.2f" $start $end]
}

# Shared ports
set shared [list clk rst_n]
foreach port [get_ports {reg_*}] { lappend shared [get_name $port] }
set_io_pin_constraint -pin_names $shared \
  -region [format "left:%.2f-%.2f" [expr {0.1 * $height}] [expr {0.4 * $height}]]
