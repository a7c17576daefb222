# Metal1 and Metal2 on the template's tracks, the layers above on the technology LEF's pitches
make_tracks Metal1 -x_offset $template(metal2_offset) -x_pitch $template(metal2_pitch) \
  -y_offset $template(metal1_offset) -y_pitch $template(metal1_pitch)
make_tracks Metal2 -x_offset $template(metal2_offset) -x_pitch $template(metal2_pitch) \
  -y_offset $template(metal1_offset) -y_pitch $template(metal1_pitch)
foreach layer [[ord::get_db_tech] getLayers] {
  if {[$layer getType] eq "ROUTING" && [$layer getRoutingLevel] > 2} {
    make_tracks [$layer getName]
  }
}
