# Every Via1 on an outer Metal1 track must use the short landing of Via1_XX (Via1_XY has the same
# Metal1), because the tall one of Via1_YX and Via1_YY breaks M1.b to the rail. The router has no
# per-pin via choice. Its pin access drops the tall landing there by the spacing rule, and this
# step checks that it did.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set height [expr {round($template(row_height) * $dbu)}]
set across [expr {round($template(landing_across) * $dbu)}]
set outer {}
foreach y $template(outer_track_y) {
  lappend outer [expr {round($y * $dbu)}] [expr {$height - round($y * $dbu)}]
}
set row_bottom [[lindex [$block getRows] 0] getBBox]
set row_bottom [$row_bottom yMin]

set checked 0
set wrong {}
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL" || [set wire [$net getWire]] eq "NULL"} {
    continue
  }
  set decoder [odb::dbWireDecoder]
  $decoder begin $wire
  while {[set op [$decoder next]] != $odb::dbWireDecoder_END_DECODE} {
    if {$op != $odb::dbWireDecoder_TECH_VIA} {
      continue
    }
    set via [$decoder getTechVia]
    if {[[$via getBottomLayer] getName] ne "Metal1"} {
      continue
    }
    lassign [$decoder getPoint] x y
    if {[expr {($y - $row_bottom) % $height}] ni $outer} {
      continue
    }
    incr checked
    foreach box [$via getBoxes] {
      if {[[$box getTechLayer] getName] eq "Metal1" && [$box getDY] != $across} {
        lappend wrong "[$net getName] [$via getName] at ([expr {double($x) / $dbu}], [expr {double($y) / $dbu}])"
      }
    }
  }
}
if {[llength $wrong]} {
  error "Via1 with a tall landing on an outer track: [join $wrong {; }]"
}
puts "access: $checked Via1 on outer Metal1 tracks, all with the $template(landing_across) um landing"
