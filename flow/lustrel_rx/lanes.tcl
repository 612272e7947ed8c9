# ------------------------------------------------------------------------------
# lanes.tcl    sixteen rx_lane macros in one row
# ------------------------------------------------------------------------------

# Lane i stands in column i under its pins. The macros are locked, so the
# macro placer leaves them where they are.
set block  [ord::get_db_block]
set micron [[$block getTech] getLefUnits]
set core   [$block getCoreArea]

set site_width [expr {round(0.48 * $micron)}]
set row_height [expr {round(3.78 * $micron)}]

proc on_grid {value pitch} {
  return [expr {($value + $pitch - 1) / $pitch * $pitch}]
}

set left   [on_grid [expr {[$core xMin] + round($::env(LANE_SPACE_SIDE) * $micron)}] $site_width]
set bottom [on_grid [expr {[$core yMin] + round($::env(LANE_SPACE_BOTTOM) * $micron)}] $row_height]

foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getName] ne "rx_lane"} continue
  if {![regexp {lane\\?\[(\d+)\\?\]} [$inst getName] -> lane]} {
    error "cannot read the lane of [$inst getName]"
  }
  $inst setOrient R0
  $inst setLocation [expr {$left + $lane * [$master getWidth]}] $bottom
  $inst setPlacementStatus LOCKED
}
