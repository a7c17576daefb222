filler_placement {frill_fill_4 frill_fill_2 frill_fill_1}
check_placement -verbose

# every cell now abuts the rails, so each one must reach the grid
foreach net {VDD VSS} {
  if {![check_power_grid -net $net]} {
    error "the $net grid does not reach every cell"
  }
}
