# ------------------------------------------------------------------------------
# pins.tcl    lustrel_tx ports, one column per lane
# ------------------------------------------------------------------------------

# Each lane's ser_word is placed on the north edge, toward its slice, and
# its tx_data on the south edge, both in a slot of one sixteenth of the
# width, so the lane's logic forms a column between them. Shared ports go on
# the west edge. Pins all round the die pulled the cells into a ring with
# long wires.

# The flow sources this file inside a procedure, so its values are global.
# Buses are given by name and bits per lane.
set ::lanes      16
set ::pin_analog {ser_word 8}
set ::pin_core   {tx_data 16}
set ::pin_shared {clk rst_n ck250 tx_ready reg_*}

set block    [ord::get_db_block]
set die      [$block getDieArea]
set micron   [[$block getTech] getLefUnits]
set ::left   [expr {double([$die xMin]) / $micron}]
set ::bottom [expr {double([$die yMin]) / $micron}]
set ::width  [expr {double([$die dx]) / $micron}]
set ::height [expr {double([$die dy]) / $micron}]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc bits {name first count} {
  set found [list]
  for {set bit $first} {$bit < $first + $count} {incr bit} {
    lappend found "$name\[$bit\]"
  }
  return $found
}

# Pins of one lane from each bus, as {name bits_per_lane} pairs.
proc lane_pins {lane buses} {
  set found [list]
  foreach {name size} $buses {
    lappend found {*}[bits $name [expr {$size * $lane}] $size]
  }
  return $found
}

proc lane_region {edge lane} {
  set slot  [expr {$::width / $::lanes}]
  set start [expr {$::left + $slot * $lane + 0.1 * $slot}]
  set end   [expr {$::left + $slot * ($lane + 1) - 0.1 * $slot}]
  return [format "%s:%.2f-%.2f" $edge $start $end]
}

proc existing {names} {
  set found [list]
  foreach name $names {
    if {[llength [get_ports -quiet $name]] > 0} { lappend found $name }
  }
  return $found
}

# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

for {set lane 0} {$lane < $::lanes} {incr lane} {
  set analog [existing [lane_pins $lane $::pin_analog]]
  set core   [existing [lane_pins $lane $::pin_core]]
  if {[llength $analog] > 0} {
    set_io_pin_constraint -pin_names $analog -region [lane_region top $lane]
  }
  if {[llength $core] > 0} {
    set_io_pin_constraint -pin_names $core -region [lane_region bottom $lane]
  }
}

set shared [list]
foreach pattern $::pin_shared {
  foreach port [get_ports -quiet $pattern] {
    lappend shared [get_name $port]
  }
}
set_io_pin_constraint -pin_names $shared \
  -region [format "left:%.2f-%.2f" [expr {$::bottom + 0.25 * $::height}] \
                                   [expr {$::bottom + 0.75 * $::height}]]
