# Rows are sized from the cell area at the chosen utilisation, then widened to end on a tap
# column, so that no cell is more than half a tap pitch from a tie.
set rows 4
set utilisation 0.5
set margin_sites 10
set margin_rows 1

set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set site_dbu [expr {round($template(site_width) * $dbu)}]
set row_dbu [expr {round($template(row_height) * $dbu)}]
set tap_master [[ord::get_db] findMaster $template(tap_cell)]
set tap_sites [expr {[$tap_master getWidth] / $site_dbu}]
set pitch_sites [expr {round($template(tap_pitch) / $template(site_width))}]

set area 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
}
set sites [expr {int(ceil($area / ($utilisation * $rows * $row_dbu * $site_dbu)))}]
set columns [expr {max(1, int(ceil(double($sites - $tap_sites) / $pitch_sites)))}]
set sites [expr {$columns * $pitch_sites + $tap_sites}]

proc um {value} {
  global dbu
  return [format %.3f [expr {double($value) / $dbu}]]
}
set core_x [expr {$margin_sites * $site_dbu}]
set core_y [expr {$margin_rows * $row_dbu}]
set core_width [expr {$sites * $site_dbu}]
set core_height [expr {$rows * $row_dbu}]
initialize_floorplan -site $template(site) \
  -die_area [list 0 0 [um [expr {$core_width + 2 * $core_x}]] [um [expr {$core_height + 2 * $core_y}]]] \
  -core_area [list [um $core_x] [um $core_y] [um [expr {$core_x + $core_width}]] [um [expr {$core_y + $core_height}]]]
