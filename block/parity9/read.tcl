read_lef $template(technology_lef)
read_lef $root/lef/frill_site.lef
foreach lef [lsort [glob $root/lef/frill_*.lef]] {
  if {[file tail $lef] ne "frill_site.lef"} {
    read_lef $lef
  }
}
read_liberty $root/lib/frill_tt_1p20V_25C.lib

read_verilog $root/block/parity9/parity9.v
link_design parity9
