add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Metal1 follow-pins on the rails, one VDD and one VSS strap of minimum Metal2 over each tap
# column, on the column's two Metal2 tracks
set metal2 [[ord::get_db_tech] findLayer Metal2]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set strap_width [expr {double([$metal2 getWidth]) / $dbu}]
set strap_spacing [expr {$template(metal2_pitch) - $strap_width}]

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal2
add_pdn_stripe -grid core -layer Metal1 -width $template(rail_width) -followpins
add_pdn_stripe -grid core -layer Metal2 -width $strap_width -spacing $strap_spacing \
  -pitch $template(tap_pitch) -offset $template(metal2_offset) -starts_with POWER -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal2}
pdngen
