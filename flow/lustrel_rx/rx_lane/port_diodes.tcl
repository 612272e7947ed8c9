# ------------------------------------------------------------------------------
# port_diodes.tcl    antenna diodes on the lane's data inputs
# ------------------------------------------------------------------------------

# The abstract of rx_lane carries no antenna areas, so the top's antenna check
# cannot see the gates behind a lane pin, however long the top's wire to it.
# An sg13g2_antennanp on each data input protects them from inside. It goes
# in before repair_design, which counts it as a load, and is placed at the pin
# for detailed placement to legalise. The clock inputs are left to the root
# buffers of their trees.
set block  [ord::get_db_block]
set master [[ord::get_db] findMaster sg13g2_antennanp]
if {$master eq "NULL"} { error "port_diodes: no sg13g2_antennanp in the libraries" }

set count 0
foreach pin [$block getBTerms] {
  set name [$pin getName]
  if {[$pin getIoType] ne "INPUT" || $name in {clk ckw}} continue

  set diode [odb::dbInst_create $block $master "port_diode_[regsub -all {[^A-Za-z0-9_]} $name _]"]
  [$diode findITerm A] connect [$pin getNet]

  set box [$pin getBBox]
  $diode setLocation [$box xMin] [$box yMin]
  $diode setPlacementStatus PLACED
  incr count
}
puts "port_diodes: $count diodes on the lane's data inputs"
