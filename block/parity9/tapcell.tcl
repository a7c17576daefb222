# We place whole tap columns, one every tap pitch from the row start, rather than run tapcell,
# whose checkerboard left some row starts bare here. The Metal2 straps then run over the columns.
set block [ord::get_db_block]
set tap_master [[ord::get_db] findMaster $template(tap_cell)]
set pitch [expr {round($template(tap_pitch) * [$block getDbUnitsPerMicron])}]
foreach row [$block getRows] {
  set box [$row getBBox]
  set column 0
  for {set x [$box xMin]} {$x + [$tap_master getWidth] <= [$box xMax]} {incr x $pitch} {
    set tap [odb::dbInst_create $block $tap_master "tap_[$row getName]_$column"]
    $tap setOrient [$row getOrient]
    $tap setLocation $x [$box yMin]
    $tap setPlacementStatus FIRM
    incr column
  }
}
